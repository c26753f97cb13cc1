# Kudzu-drive build

BUILD := build

.PHONY: all rtl clean

all: rtl

clean:
	rm -rf $(BUILD)

# Sequencer netlist. The port order is given here because read_slang can number ports out of order.
SEQ_PORTS := CLK,RST_N,PD_REQ,TRK_REQ,PD,TRK,TRK_N,RDY

rtl: $(BUILD)/rtl/kd_seq.spice

$(BUILD)/rtl/kd_seq.spice: rtl/kd_seq.sv scripts/synth_seq.tcl scripts/seq_to_spice.py
	mkdir -p $(@D)
	SEQ_RTL=$< SEQ_JSON=$(@D)/kd_seq.json yosys -q -l $(@D)/kd_seq.log -c scripts/synth_seq.tcl
	python3 scripts/seq_to_spice.py --ports $(SEQ_PORTS) $(@D)/kd_seq.json $@

# Tests and sign-off
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff main

test: pytest signoff

pytest: rtl
	python3 -m pytest -q tests

# Print the wall time of each configuration, because CI has a time budget
signoff: rtl
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  start=$$(date +%s); \
	  status=0; \
	  signoff run $$config || status=$$?; \
	  echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

# Whole-circuit runs at the typical corner
main: rtl
	signoff sim signoff/kudzu.toml top top_pd --corner tt

# Crossing runs outside CI, recorded in doc/crossings.md
.PHONY: crossings

CROSSING_JOBS ?= 3

crossings: rtl
	python3 scripts/crossings.py -j $(CROSSING_JOBS)
