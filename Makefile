# 5.8 GHz receive downconverter: build, conversion run and the whole check

SIGNOFF ?= signoff
PYTHON ?= $(PYTHON_EXE)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL_IMAGE := build/rtl/wake_seq.vvp
CORE_GDS := build/layout/rx_core.gds

.PHONY: all conv test meas-test rules-test rules signoff clean

all: $(RTL_IMAGE)

$(RTL_IMAGE): rtl/wake_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# main job: one conversion at typical
conv: all
	$(SIGNOFF) sim signoff/downconv.toml conv --corner tt > build/conv.log 2>&1; status=$$?; \
	cat build/conv.log; exit $$status

meas-test:
	tclsh tests/meas.tcl

rules-test:
	$(PYTHON) tests/rule_margins_test.py

# LU.b and wide-line spaces of the drawn core
rules:
	$(PYTHON) layout/rule_margins.py --check $(CORE_GDS)

signoff: all
	@[ -n "$(CONFIGS)" ] || { echo "no configuration in signoff/"; exit 1; }
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		start=$$(date +%s); \
		$(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1; code=$$?; \
		cat build/$$(basename $$config .toml).signoff.log; \
		echo "== $$config took $$(( $$(date +%s) - start )) s, exit $$code; wall time of each bench run:"; \
		tclsh bench/runtimes.tcl build/signoff/$$(basename $$config .toml) || status=1; \
		last=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
		case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
		[ $$code -eq 0 ] || status=1; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	exit $$status

test: all meas-test rules-test signoff

clean:
	rm -rf build
