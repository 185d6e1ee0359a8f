PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys

BUILD := build
CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(CELL_LIBRARY)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(CELL_LIBRARY)/spice/sky130_fd_sc_hd.spice

.PHONY: all test-logic test stimuli signoff check clean sim crossings

all: $(BUILD)/sequencer.vvp $(BUILD)/sequencer.json $(BUILD)/sequencer.spice $(BUILD)/layout/core.gds $(BUILD)/merged/core.spice

$(BUILD):
	mkdir -p $@

# d_cosim model
$(BUILD)/sequencer.vvp: rtl/sequencer.sv | $(BUILD)
	$(IVERILOG) -g2012 -o $@ $<

# gate netlist
# abc hangs where TERM is unset and TMPDIR is long, so yosys gets TMPDIR=/tmp.
$(BUILD)/sequencer.json: rtl/sequencer.sv rtl/synth.tcl | $(BUILD)
	LIBERTY=$(LIBERTY) BUILD=$(BUILD) TMPDIR=/tmp $(YOSYS) -q -l $(BUILD)/synth.log -c rtl/synth.tcl

# stock OpenROAD flow on the sequencer, into build/flow (make flow)
# the sub-make gets none of this make's flags or command-line variables, which ORFS would read as its own.
FLOW_RESULTS := $(BUILD)/flow/results/sky130hd/sequencer/base

.PHONY: flow
flow: $(FLOW_RESULTS)/6_final.odb

$(FLOW_RESULTS)/6_final.odb: rtl/sequencer.sv flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/match_code.tcl | $(BUILD)
	rm -rf $(BUILD)/flow
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(CURDIR)/$(BUILD)/flow > $(BUILD)/flow.log 2>&1 || { tail -n 30 $(BUILD)/flow.log; exit 1; }
	test -s $@

# kit-cell netlist of the flow's final design, which the power bench simulates
$(BUILD)/sequencer_final.v: $(FLOW_RESULTS)/6_final.odb flow/final_netlist.tcl
	FLOW_ODB=$< FLOW_NETLIST=$@ openroad -no_init -no_splash -exit flow/final_netlist.tcl > $(BUILD)/final_netlist.log 2>&1 \
	  || { tail -n 20 $(BUILD)/final_netlist.log; exit 1; }

$(BUILD)/sequencer_final.json: $(BUILD)/sequencer_final.v
	$(YOSYS) -q -p "read_liberty -lib $(LIBERTY); read_verilog $<; hierarchy -check -top sequencer; write_json $@"

$(BUILD)/sequencer.spice: $(BUILD)/sequencer_final.json rtl/gate_spice.py
	$(PYTHON) rtl/gate_spice.py $< $(CELL_SPICE) -o $@

# logic testbench
$(BUILD)/sequencer_tb.vvp: tests/logic/sequencer_tb.sv rtl/sequencer.sv | $(BUILD)
	$(IVERILOG) -g2012 -o $@ $^

test-logic: $(BUILD)/sequencer_tb.vvp
	$(VVP) -n $< | tee $(BUILD)/test-logic.log
	tail -n 1 $(BUILD)/test-logic.log | grep -q '^[0-9]* passed, 0 failed$$'

# stimuli in tests/cases, written by the seeded generator
stimuli:
	$(PYTHON) -m tiscode.stimulus alpha --clock0 50 --amplitude 0.04 --skew 0.25 --out tests/cases/alpha_stimulus.spice
	$(PYTHON) -m tiscode.stimulus offset --channel 6 --amplitude 0.01 --clock0 50 --sign sign --out tests/cases/offset_stimulus.spice
	$(PYTHON) -m tiscode.stimulus controls --clock0 2500 --periods 1 --out tests/cases/startup_controls.spice
	$(PYTHON) -m tiscode.stimulus decode --channel 0 --periods 4 --seed 1 --amplitude 0.005 --clock0 115 --out tests/cases/decode_stimulus.spice

# alpha case with the blank held through the swaps
.PHONY: alpha-blanked-stimulus
alpha-blanked-stimulus:
	$(PYTHON) -m tiscode.stimulus alpha --clock0 50 --amplitude 0.04 --skew 0.25 --blank-held --out tests/cases/alpha_blanked_stimulus.spice

test:
	$(PYTHON) -m pytest -q tests

# sign-off of every configuration in signoff/
# a name with a dot is an included limits file, not a configuration
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the configurations run side by side, because the drawn core's DRC and LVS keep a single core busy
signoff: all
	for configuration in $(CONFIGURATIONS); do \
	  signoff run $$configuration > $(BUILD)/$$(basename $$configuration .toml).signoff.log 2>&1 & \
	done; wait
	status=0; for configuration in $(CONFIGURATIONS); do \
	  log=$(BUILD)/$$(basename $$configuration .toml).signoff.log; cat $$log; \
	  tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: all test-logic test signoff

clean:
	rm -rf $(BUILD)

# one bench at one corner while designing: make sim BENCH=loop CORNER=ss_cold
BENCH ?= alpha
CORNER ?= tt
sim: all
	signoff sim signoff/correlator.toml $(BENCH) --corner $(CORNER)

# crossings, outside CI: each block's shortest bench once at each crossing corner of tests/crossings/crossings.toml
# the gain bench runs at the corner's own supply and temperature, the offset bench on three seeds; one bench's
# corners run in turn because signoff sim reuses one folder a bench, so `make -j6 crossings` runs the benches side by side
CROSSINGS := tests/crossings/crossings.toml
CROSSING_CORNERS := ff_hot_low ss_cold_low ff_hot_high ss_hot_high
CROSSING_BENCHES := alpha loop startup latch offset gain

crossing-%: all
	mkdir -p $(BUILD)/crossings
	for corner in $(CROSSING_CORNERS); do \
	  case $$corner in ff_hot_high) at="--at temp=85 --at vdd=1.98";; ss_cold_low) at="--at temp=-40 --at vdd=1.62";; *) at="--at temp=85 --at vdd=1.62";; esac; \
	  case $* in offset) extra="--samples 3";; gain) extra="$$at";; *) extra="";; esac; \
	  signoff sim $(CROSSINGS) $* --corner $$corner $$extra > $(BUILD)/crossings/$$corner.$*.log 2>&1; \
	  echo "exit $$? commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice benches layout tiscode || echo +changes)" >> $(BUILD)/crossings/$$corner.$*.log; \
	done

crossings: $(addprefix crossing-,$(CROSSING_BENCHES))
	$(PYTHON) -m tiscode.crossings $(BUILD)/crossings --corners $(CROSSING_CORNERS) --benches $(CROSSING_BENCHES) > doc/crossings.md

# one bench again at every crossing, the other rows kept from doc/crossings.md with their commits:
# make crossing-loop crossings-record
.PHONY: crossings-record
crossings-record:
	$(PYTHON) -m tiscode.crossings $(BUILD)/crossings --corners $(CROSSING_CORNERS) --benches $(CROSSING_BENCHES) \
	  --keep doc/crossings.md > $(BUILD)/crossings.md
	mv $(BUILD)/crossings.md doc/crossings.md

# drawn integrator core, one GDS per block and one for the core
LAYOUT := $(BUILD)/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-image merged

layout: $(LAYOUT)/core.gds

$(LAYOUT)/core.gds: layout/core.tcl | $(BUILD)
	rm -rf $(LAYOUT)
	LAYOUT_DIR=$(LAYOUT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null >$(BUILD)/layout.log 2>&1
	test -s $@

# the core's extraction (capacitance only) with the parallel fingers of each device merged, which the correlator's
# benches simulate; signoff checks that it matches the schematic and holds the extraction's capacitance
# the blocks are extracted too, for the record of the plate and summing couplings and the loop bench's core wiring
MERGED := $(BUILD)/merged
CORE_BLOCKS := swap swap_out reset_switch ota cmfb rtrim

merged: $(MERGED)/core.spice

$(MERGED)/core.spice: $(LAYOUT)/core.gds tiscode/merge_parallel.py tiscode/couplings.py $(wildcard spice/*.spice)
	signoff extract signoff/core.toml core $(CORE_BLOCKS) > $(BUILD)/extract.log 2>&1 || { tail -n 20 $(BUILD)/extract.log; exit 1; }
	$(PYTHON) -m tiscode.merge_parallel $(BUILD)/extracted/core.spice $@
	$(PYTHON) -m tiscode.couplings $(BUILD)/extracted/core.spice > $(MERGED)/couplings.txt
	$(PYTHON) -m tiscode.couplings $(BUILD)/extracted/core.spice --loop-wiring --blocks $(BUILD)/extracted > $(MERGED)/loop_wiring.spice
	cat $(MERGED)/couplings.txt
	grep -E '^c[wc]_' benches/loop.sp | diff -q - $(MERGED)/loop_wiring.spice > /dev/null \
	  || echo "note: the core wiring of benches/loop.sp differs from $(MERGED)/loop_wiring.spice"

# picture for the documentation, committed
layout-image: $(LAYOUT)/core.gds
	GDS=$< PNG=doc/core_layout.png klayout -zz -r layout/image.py

# trim records, outside CI: the string's charge per chip at every code, and the gain at every code at 27 C and 1.8 V
RECORDS := tests/records/records.toml
RTRIM_CORNERS := tt,ss_cold,ff_hot,ff_hot_low
GAIN_CODE_CORNERS := tt,ss_cold,ff_hot

.PHONY: rtrim-charge gain-codes

rtrim-charge:
	signoff sim $(RECORDS) rtrim --corner $(RTRIM_CORNERS) -j 2 --out $(BUILD)/records/rtrim

gain-codes:
	signoff sim $(RECORDS) gain_codes --corner $(GAIN_CODE_CORNERS) -j 3 --out $(BUILD)/records/gain_codes

# the commit a record ran at, +changes where the circuit, bench or tiscode files differed from it
RECORD_COMMIT = echo "$$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain -- spice benches layout tiscode tests/records)" || echo +changes)"

# the model's noise over one period at each corner, outside CI
.PHONY: model-noise
model-noise:
	signoff sim $(RECORDS) model_noise --corner $(GAIN_CODE_CORNERS) -j 1 --out $(BUILD)/records/model_noise
	$(RECORD_COMMIT) > $(BUILD)/records/model_noise/commit

# one period's held output at tt beside the model, outside CI
.PHONY: period-wave
period-wave:
	signoff sim $(RECORDS) period_wave --corner tt --out $(BUILD)/records/period_wave
	$(RECORD_COMMIT) > $(BUILD)/records/period_wave/commit

# the trim procedure's code against the transistor search at 27 C and 1.8 V, outside CI
.PHONY: gain-search
gain-search:
	signoff sim $(RECORDS) gain_search --corner $(GAIN_CODE_CORNERS) --at temp=27 --at vdd=1.8 -j 3 --out $(BUILD)/records/gain_search
	$(RECORD_COMMIT) > $(BUILD)/records/gain_search/commit

# period memory, outside CI: five periods (+1, +1, -1, -1, +1) at every corner and crossing, without mismatch
RECORD_JOBS ?= 3
MEMORY := $(BUILD)/records/period_memory
MEMORY_CORNERS := tt,ss_cold,ff_hot,ff_hot_low,ss_cold_low,ff_hot_high,ss_hot_high

.PHONY: period-memory
period-memory:
	rm -rf $(MEMORY) && mkdir -p $(BUILD)/records
	$(RECORD_COMMIT) > $(BUILD)/records/period_memory.commit
	signoff sim $(RECORDS) period_memory --corner $(MEMORY_CORNERS) --samples 0 -j $(RECORD_JOBS) --out $(MEMORY)
	$(PYTHON) -m tiscode.period_memory --table $(MEMORY)/spec --commit "$$(cat $(BUILD)/records/period_memory.commit)" > $(BUILD)/records/period_memory.md
	mv $(BUILD)/records/period_memory.md doc/period_memory.md

# offset on every channel at tt, seeds 1 to 10, and the zero-after-zero case on one channel of each group, outside CI
OFFSET_RECORD := $(BUILD)/records/offset
OFFSET_CHANNELS := tt_channel3,tt_channel2,tt_channel0,tt_channel7,tt_channel1,tt_channel4,tt_channel5,tt_channel6
OFFSET_ZERO := tt_zero_channel3,tt_zero_channel2,tt_zero_channel0,tt_zero_channel7

.PHONY: offset-record
offset-record:
	rm -rf $(OFFSET_RECORD) && mkdir -p $(BUILD)/records
	$(RECORD_COMMIT) > $(BUILD)/records/offset.commit
	signoff sim $(RECORDS) offset_record --corner $(OFFSET_CHANNELS),$(OFFSET_ZERO) --samples 10 -j $(RECORD_JOBS) --out $(OFFSET_RECORD)
	$(PYTHON) -m tiscode.offset_table $(OFFSET_RECORD)/spec --commit "$$(cat $(BUILD)/records/offset.commit)" > $(BUILD)/records/offset.md
	mv $(BUILD)/records/offset.md doc/offset_channels.md

# gain on every channel, outside CI: the gain bench at tt on each channel over seeds 1 and 2, and the channels whose
# gains lie lowest and highest, which the gain bench runs (the model bench runs the lowest)
GAIN_CHANNELS := $(BUILD)/records/gain_channels

.PHONY: gain-channels
gain-channels:
	rm -rf $(GAIN_CHANNELS) && mkdir -p $(BUILD)/records
	$(RECORD_COMMIT) > $(BUILD)/records/gain_channels.commit
	signoff sim $(RECORDS) gain_channel --corner $(OFFSET_CHANNELS) --samples 2 -j $(RECORD_JOBS) --out $(GAIN_CHANNELS)
	$(PYTHON) -m tiscode.gain_channels $(GAIN_CHANNELS)/spec --commit "$$(cat $(BUILD)/records/gain_channels.commit)" > $(BUILD)/records/gain_channels.md
	mv $(BUILD)/records/gain_channels.md doc/gain_channels.md

# model records, outside CI: linearity, decision margin and the source paper's offset test at each corner, and the
# trimmed gain of drawn parts at tt, which needs the op-amp's mismatch run first; two cores at most
MODEL_RECORDS := $(BUILD)/records/model
MODEL_RECORD_CORNERS := tt,ss_cold,ff_hot

.PHONY: model-records model-record-commit model-record-corners model-record-trim ota-offset

model-record-commit:
	mkdir -p $(MODEL_RECORDS)
	$(RECORD_COMMIT) > $(MODEL_RECORDS)/commit

ota-offset: model-record-commit
	signoff sim $(RECORDS) ota_offset --corner tt -j 1 --out $(BUILD)/records/ota_offset

model-record-corners: model-record-commit
	signoff sim $(RECORDS) model_records --corner $(MODEL_RECORD_CORNERS) -j 2 --out $(MODEL_RECORDS)/corners

model-record-trim: ota-offset
	signoff sim $(RECORDS) model_trim --corner tt -j 1 --out $(MODEL_RECORDS)/trim

model-records: model-record-corners model-record-trim
	$(PYTHON) -m tiscode.record_page --corners $(MODEL_RECORDS)/corners --trim $(MODEL_RECORDS)/trim --offsets $(BUILD)/records/ota_offset \
	  --commit "$$(cat $(MODEL_RECORDS)/commit)" --image doc/model_records_offset.png > $(MODEL_RECORDS)/model_records.md
	mv $(MODEL_RECORDS)/model_records.md doc/model_records.md

# datasheet plots from the gain search, the model records and the period wave, outside CI
# gain-search and period-wave write no commit file, so their commits are given in GAIN_SEARCH_COMMIT and PERIOD_WAVE_COMMIT
GAIN_SEARCH_COMMIT ?= $(shell cat $(BUILD)/records/gain_search/commit 2>/dev/null)
PERIOD_WAVE_COMMIT ?= $(shell cat $(BUILD)/records/period_wave/commit 2>/dev/null)

.PHONY: datasheet-plots

datasheet-plots:
	$(PYTHON) -m tiscode.plots --gain-search $(BUILD)/records/gain_search --model-records $(MODEL_RECORDS) \
	  --period-wave $(BUILD)/records/period_wave --gain-search-commit "$(GAIN_SEARCH_COMMIT)" \
	  --period-wave-commit "$(PERIOD_WAVE_COMMIT)" --out doc
