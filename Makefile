# Kudzu-drive build

BUILD := build

.PHONY: all rtl routed layout model wiring image clean

all: rtl routed layout model

clean:
	rm -rf $(BUILD)

# Sequencer netlist. The port order is given here because read_slang can number ports out of order.
SEQ_PORTS := CLK,RST_N,PD_REQ,TRK_REQ,PD,TRK,TRK_N,RDY

rtl: $(BUILD)/rtl/kd_seq.spice

$(BUILD)/rtl/kd_seq.spice: rtl/kd_seq.sv scripts/synth_seq.tcl scripts/seq_to_spice.py
	mkdir -p $(@D)
	SEQ_RTL=$< SEQ_JSON=$(@D)/kd_seq.json yosys -q -l $(@D)/kd_seq.log -c scripts/synth_seq.tcl
	python3 scripts/seq_to_spice.py --ports $(SEQ_PORTS) $(@D)/kd_seq.json $@

# Routed sequencer for the pd bench: the stock flow's netlist, read back with each net's SPEF total
# lumped to VSS. The flow bench times these same results, so the flow runs once.
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
FLOW_RESULTS := $(BUILD)/flow/results/ihp-sg13g2/kd_seq/base

routed: $(BUILD)/rtl/kd_seq_routed.spice

$(FLOW_RESULTS)/6_final.v: rtl/kd_seq.sv $(wildcard flow/*) scripts/flow.py
	python3 scripts/flow.py --build

$(BUILD)/rtl/kd_seq_routed.spice: $(FLOW_RESULTS)/6_final.v scripts/seq_to_spice.py scripts/spef.py
	mkdir -p $(@D)
	yosys -q -l $(@D)/kd_seq_routed.log -p "read_liberty -lib $(KIT_LIBERTY); read_verilog $<; hierarchy -check -top kd_seq; write_json $(@D)/kd_seq_routed.json"
	python3 scripts/seq_to_spice.py --ports $(SEQ_PORTS) --name kd_seq_routed --source $< \
	  --spef $(FLOW_RESULTS)/6_final.spef $(@D)/kd_seq_routed.json $@

# Driver model
# The second build brings O1 out, for the model bench's replay of stage 1
model: $(BUILD)/model/kd_driver.osdi $(BUILD)/model/kd_driver_o1.osdi

$(BUILD)/model/kd_driver.osdi: model/kd_driver.va
	mkdir -p $(@D)
	openvaf $< -o $@

$(BUILD)/model/kd_driver_o1.osdi: model/kd_driver_o1.va model/kd_driver.va
	mkdir -p $(@D)
	openvaf $< -o $@

# Typical card of the driver model for the logic bench. signoff sim also fails on a missed row,
# so its status is ignored here and the generator reads the model bench's own exit status.
MODEL_CARD_RUN := $(BUILD)/signoff/kudzu.sim.model/spec/model/tt

.PHONY: model_card

model_card: rtl layout model
	-signoff sim signoff/kudzu.toml model --corner tt
	python3 scripts/model_card.py $(MODEL_CARD_RUN) model/kd_typical.card

# Drawn blocks. The rules are measured before the GDS takes its place, so a failed check leaves no stale layout.
LAYOUT_PYTHON ?= python3
DRAWN := kd_core kd_boost

layout: $(DRAWN:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.py layout/draw.py layout/rules.py
	mkdir -p $(@D)
	$(LAYOUT_PYTHON) layout/$*.py $(@:.gds=.new.gds)
	python3 layout/rules.py $(@:.gds=.new.gds)
	mv $(@:.gds=.new.gds) $@

# Extracted wiring of the drawn blocks against the schematics' wire loads
wiring: layout
	signoff extract signoff/kudzu_core.toml $(DRAWN)
	python3 scripts/wiring.py $(DRAWN:%=$(BUILD)/extracted/%.spice)

# Pictures of the drawn blocks for the documents
image: doc/kd_core.png doc/kd_boost.png

doc/kd_core.png: layout/snapshot.py $(BUILD)/layout/kd_core.gds
	$(LAYOUT_PYTHON) layout/snapshot.py $(BUILD)/layout/kd_core.gds $@

doc/kd_boost.png: layout/snapshot.py $(BUILD)/layout/kd_boost.gds
	$(LAYOUT_PYTHON) layout/snapshot.py $(BUILD)/layout/kd_boost.gds $@ 560 420

# Tests and sign-off
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff main

# Run the tests beside the sign-off, because the sequencer's smoke deck alone takes minutes,
# and print their log once both are done
test: rtl routed layout model
	@echo "pytest: running in the background, log in $(BUILD)/pytest.log"
	@python3 -m pytest -q tests > $(BUILD)/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff; signoff_status=$$?; \
	wait $$tests; tests_status=$$?; \
	echo "pytest log"; cat $(BUILD)/pytest.log; \
	echo "pytest exited with $$tests_status, signoff with $$signoff_status"; \
	[ $$tests_status -eq 0 ] && [ $$signoff_status -eq 0 ]

pytest: rtl routed layout model
	python3 -m pytest -q tests

# Print the wall time of each configuration, because CI has a time budget. The 3.3 V variant's
# configuration runs in the background at the lowest priority beside the others, so that the
# driver's runs keep the cores first and the variant's take what they leave; most of the variant's
# runs finish after the driver's sign-off. Its log is printed once all are done.
HV_CONFIGS := signoff/kudzu_hv.toml
HV_JOBS ?= 8
SERIAL_CONFIGS := $(filter-out $(HV_CONFIGS),$(CONFIGS))

signoff: rtl routed layout model
	@for config in $(HV_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config: in the background at nice 19 on $(HV_JOBS) cores, log in $(BUILD)/signoff_$$name.log"; \
	  ( start=$$(date +%s); status=0; \
	    nice -n 19 signoff run $$config -j $(HV_JOBS) > $(BUILD)/signoff_$$name.log 2>&1 || status=$$?; \
	    echo "signoff run $$config took $$(( $$(date +%s) - start )) s" >> $(BUILD)/signoff_$$name.log; \
	    echo $$status > $(BUILD)/signoff_$$name.status ) & \
	done; \
	status=0; \
	for config in $(SERIAL_CONFIGS); do \
	  echo "signoff run $$config"; \
	  start=$$(date +%s); \
	  config_status=0; \
	  signoff run $$config || config_status=$$?; \
	  echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	  [ $$config_status -eq 0 ] || status=$$config_status; \
	done; \
	wait; \
	for config in $(HV_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; \
	  cat $(BUILD)/signoff_$$name.log; \
	  config_status=$$(cat $(BUILD)/signoff_$$name.status 2>/dev/null || echo 1); \
	  [ "$$config_status" -eq 0 ] || status=$$config_status; \
	done; \
	exit $$status

# Sequencer testbench and flow, as CI runs them
.PHONY: logic

logic: rtl routed model
	signoff sim signoff/kudzu.toml logic flow --corner tt

# Whole-circuit runs at the typical corner
main: rtl layout
	signoff sim signoff/kudzu.toml top top_pd --corner tt

# Datasheet plots and results table from a whole sign-off run. Name the run that made the folder,
# for example RUN_NAME="the CI run of commit 6a274e1", because every plot title carries it.
RUN_FOLDER ?= build/signoff/kudzu
RUN_NAME ?= the sign-off run in $(RUN_FOLDER)
PLOTS ?= step loop wake grid offset layout

.PHONY: plots results

plots:
	python3 scripts/plots.py $(RUN_FOLDER) --run "$(RUN_NAME)" --only $(PLOTS)

results:
	python3 scripts/results.py --run "$(RUN_NAME)" spec $(RUN_FOLDER)

# The same for the 3.3 V variant, from the run folder of signoff/kudzu_hv.toml; its plots are
# written as doc/hv_*.png
HV_RUN_FOLDER ?= build/signoff/kudzu_hv
HV_RUN_NAME ?= the sign-off run in $(HV_RUN_FOLDER)

.PHONY: hv_plots hv_results

hv_plots:
	python3 scripts/plots.py $(HV_RUN_FOLDER) --run "$(HV_RUN_NAME)" --only loop wake --prefix hv_

hv_results:
	python3 scripts/results.py --config signoff/kudzu_hv.toml --run "$(HV_RUN_NAME)" spec $(HV_RUN_FOLDER)

# Crossing runs outside CI, recorded in doc/crossings.md
.PHONY: crossings

CROSSING_JOBS ?= 3

crossings: rtl routed layout
	python3 scripts/crossings.py -j $(CROSSING_JOBS)

# Settling of every step between codes on the model, recorded in doc/model_grid.md
.PHONY: model_grid

MODEL_GRID_JOBS ?= 2

model_grid: rtl layout model
	python3 scripts/model_grid.py -j $(MODEL_GRID_JOBS)
