PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys

BUILD := build
CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(CELL_LIBRARY)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(CELL_LIBRARY)/spice/sky130_fd_sc_hd.spice

.PHONY: all test-logic clean

all: $(BUILD)/sequencer.vvp $(BUILD)/sequencer.spice

$(BUILD):
	mkdir -p $@

# d_cosim model
$(BUILD)/sequencer.vvp: rtl/sequencer.sv | $(BUILD)
	$(IVERILOG) -g2012 -o $@ $<

# gate netlist
# abc hangs where TERM is unset and TMPDIR is long, so yosys gets TMPDIR=/tmp.
$(BUILD)/sequencer.json: rtl/sequencer.sv rtl/synth.tcl | $(BUILD)
	LIBERTY=$(LIBERTY) BUILD=$(BUILD) TMPDIR=/tmp $(YOSYS) -q -l $(BUILD)/synth.log -c rtl/synth.tcl

$(BUILD)/sequencer.spice: $(BUILD)/sequencer.json rtl/gate_spice.py
	$(PYTHON) rtl/gate_spice.py $< $(CELL_SPICE) -o $@

# logic testbench
$(BUILD)/sequencer_tb.vvp: tests/logic/sequencer_tb.sv rtl/sequencer.sv | $(BUILD)
	$(IVERILOG) -g2012 -o $@ $^

test-logic: $(BUILD)/sequencer_tb.vvp
	$(VVP) -n $< | tee $(BUILD)/test-logic.log
	tail -n 1 $(BUILD)/test-logic.log | grep -q '^[0-9]* passed, 0 failed$$'

clean:
	rm -rf $(BUILD)
