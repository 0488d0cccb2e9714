# 5.8 GHz receive downconverter: build, conversion run and the whole check

SIGNOFF ?= signoff
PYTHON ?= $(PYTHON_EXE)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL_IMAGE := build/rtl/wake_seq.vvp
MODEL := build/model/ringmix.osdi
LAYOUT_GDS := build/layout/rx_core.gds
CORE_NETLIST := build/layout/rx_core.merged.spice
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all conv test meas-test doc-test model-test rules-test rules signoff clean layout layout-png couplings mismatch crossings twotone if-sweep \
	datasheet plots flow

all: $(RTL_IMAGE) $(MODEL)

$(RTL_IMAGE): rtl/wake_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

$(MODEL): model/ringmix.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# main job: one conversion at typical, on the drawn and extracted core
conv: all layout
	$(SIGNOFF) sim signoff/downconv.toml conv --corner tt > build/conv.log 2>&1; status=$$?; \
	cat build/conv.log; exit $$status

# drawn core: Magic writes the GDS, KLayout adds the rppd implant block that Magic leaves out
layout: $(LAYOUT_GDS) $(CORE_NETLIST)

$(LAYOUT_GDS): layout/rx_core.tcl layout/extblock.py
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/rx_core.tcl < /dev/null > magic.log 2>&1
	@grep -q '^wrote rx_core.gds' build/layout/magic.log || { tail -n 20 build/layout/magic.log; rm -f $@; exit 1; }
	klayout -zz -r layout/extblock.py -rd gds=$@

# Magic's extraction with the fingers of each device merged, which the sign-off simulates
$(CORE_NETLIST): $(LAYOUT_GDS) layout/merge_fingers.tcl spice/rx_core.spice spice/ring.spice spice/lobuf.spice
	$(SIGNOFF) extract -D netlist= signoff/rx_core.toml rx_core
	tclsh layout/merge_fingers.tcl build/extracted/rx_core.spice $@

# wiring capacitance of the LO and CML nets, and the LO-to-RF couplings, of the extracted core
couplings: layout
	tclsh layout/net_caps.tcl $(CORE_NETLIST) lop lon cmlp cmln -- lop RFP lop RFN lon RFP lon RFN

layout-png: $(LAYOUT_GDS)
	klayout -zz -r layout/png.py -rd gds=$(LAYOUT_GDS) -rd png=doc/rx_core_layout.png

# conversion at ss_cold over ten mismatch samples, outside CI
mismatch: all layout
	$(SIGNOFF) run bench/mismatch.toml -j 4 > build/mismatch.log 2>&1; status=$$?; \
	cat build/mismatch.log; \
	tclsh meas/spread.tcl build/signoff/mismatch/spec/conv gain_db gain_ring_db overlap_fraction \
		gate_bias_above_threshold gate_overdrive if_offset_mv if_phase_deg || status=1; \
	exit $$status

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: all layout
	$(SIGNOFF) run bench/crossings.toml -j 4 > build/crossings.log 2>&1; status=$$?; \
	cat build/crossings.log; cat build/signoff/crossings/spec/table.md; exit $$status

# the transistors' two-tone at LO + 40 and LO + 41 MHz at every corner and two levels, outside CI
twotone: all layout
	$(SIGNOFF) run bench/twotone.toml -j 6 > build/twotone.log 2>&1; status=$$?; \
	cat build/twotone.log; cat build/signoff/twotone/spec/table.md; exit $$status

# the core bench at 20, 40, 60 and 80 MHz IF at ss_cold, outside CI
if-sweep: all layout
	$(SIGNOFF) sim bench/crossings.toml core --corner ss_cold --at fif=20e6,40e6,60e6,80e6 -j 2 \
		--out build/signoff/if_sweep

meas-test:
	tclsh tests/meas.tcl
	tclsh tests/ifbw.tcl
	tclsh tests/operating_point.tcl
	tclsh tests/logic_output.tcl
	tclsh tests/flow_figures.tcl
	tclsh tests/net_caps.tcl

doc-test:
	tclsh tests/datasheet.tcl

# known answers of the two-tone measurement and the model's fits, and the model against its closed form
model-test: $(MODEL)
	tclsh tests/model.tcl

# figure tables of the datasheet from a whole sign-off run and the core's run beside it
RUN ?= build/signoff/downconv
datasheet:
	@[ -n "$(RUN_NAME)" ] || { echo "RUN_NAME must name the run, e.g. RUN_NAME='CI run of 2026-12-25 on commit 6fe7de9'"; exit 1; }
	tclsh doc/datasheet.tcl $(RUN) "$(RUN_NAME)"

# plots of the datasheet with gnuplot, outside CI
plots:
	@[ -n "$(RUN_NAME)" ] && [ -n "$(SPECTRUM)" ] && [ -n "$(SPECTRUM_NAME)" ] || { \
		echo "plots needs RUN_NAME, SPECTRUM and SPECTRUM_NAME (RUN has a default)"; exit 1; }
	tclsh doc/plots.tcl gain $(RUN) "$(RUN_NAME)" doc/conv_gain.png
	tclsh doc/plots.tcl if_response $(RUN) "$(RUN_NAME)" doc/if_response.png
	tclsh doc/plots.tcl spectrum $(SPECTRUM) "$(SPECTRUM_NAME)" doc/two_tone_spectrum.png

# the sequencer through the stock ORFS flow in build/flow, and its route and slack figures
flow:
	tclsh flow/flow.tcl
	tclsh flow/figures.tcl

rules-test:
	$(PYTHON) tests/rule_margins_test.py
	$(PYTHON) tests/kit_wide_space_test.py

# LU.b and wide-line spaces of the drawn core
rules: $(LAYOUT_GDS)
	$(PYTHON) layout/rule_margins.py --check $(LAYOUT_GDS)

signoff: all layout
	@[ -n "$(CONFIGS)" ] || { echo "no configuration in signoff/"; exit 1; }
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		start=$$(date +%s); \
		$(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1; code=$$?; \
		cat build/$$(basename $$config .toml).signoff.log; \
		if grep -q '^\[\[bench\]\]' $$config; then \
			echo "== $$config took $$(( $$(date +%s) - start )) s, exit $$code; wall time of each bench run:"; \
			tclsh bench/runtimes.tcl build/signoff/$$(basename $$config .toml) || status=1; \
		else \
			echo "== $$config took $$(( $$(date +%s) - start )) s, exit $$code; it has no benches"; \
		fi; \
		last=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
		case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
		[ $$code -eq 0 ] || status=1; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	exit $$status

test: all meas-test doc-test model-test rules-test rules signoff

clean:
	rm -rf build
