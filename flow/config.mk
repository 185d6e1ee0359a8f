export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SEQUENCER_SDC = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# synthesis
# abc maps against the slow Liberty, where the code look-up is the longest path, and the kit's half and full
# adders (1.4 ns at the slow corner) are kept out of the counters.
export ADDER_MAP_FILE :=

# code delayed to match the blank
export POST_PDN_TCL = $(FLOW_DIR)/match_code.tcl

# corners
# ss_n40C_1v60 is slower than ss_100C_1v60 for this design (0.44 ns less setup slack before placement)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
override export LIB_FILES = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# the low-power cells need a second supply and the probe cells are not logic
export DONT_USE_CELLS += sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__probe*

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55
export TNS_END_PERCENT = 100

# timing repair after the clock tree
# the port budgets count from the built tree, so the SDC is read again before repair (post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# runs
NUM_CORES_LIMIT ?= 2
export NUM_CORES := $(shell n=$$(nproc); echo $$(( n < $(NUM_CORES_LIMIT) ? n : $(NUM_CORES_LIMIT) )))
export OR_SEED = 42
