# 5.8 GHz receive downconverter: build, conversion run and the whole check

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL_IMAGE := build/rtl/wake_seq.vvp

.PHONY: all conv test meas-test signoff clean

all: $(RTL_IMAGE)

$(RTL_IMAGE): rtl/wake_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# main job: one conversion at typical
conv: all
	$(SIGNOFF) sim signoff/downconv.toml conv --corner tt | tee build/conv.log
	@grep -E '^(gain_db|gain_emf_db|if_phase_deg) ' build/conv.log

meas-test:
	tclsh tests/meas.tcl
	tclsh tests/operating_point.tcl

signoff: all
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

test: all meas-test signoff

clean:
	rm -rf build
