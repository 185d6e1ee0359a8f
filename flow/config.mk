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
# abc maps against the slow Liberty, and the kit's half and full adders (1.4 ns at the slow corner) are kept out
# of the counters.
export ADDER_MAP_FILE :=

# code delayed to match the blank
export POST_PDN_TCL = $(FLOW_DIR)/match_code.tcl

# corners
# ss_n40C_1v60 is slower than ss_100C_1v60 for this design (0.02 ns less setup slack on the routed design)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
override export LIB_FILES = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# the low-power cells need a second supply and the probe cells are not logic
export DONT_USE_CELLS += sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__probe*

# the set flops take 1.35 to 1.5 ns from clock to output at ss_n40C_1v60, so the flops that reset high are
# mapped to reset flops with an inverter on each side
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_* sky130_fd_sc_hd__dfsbp_* sky130_fd_sc_hd__dfbbp_* sky130_fd_sc_hd__dfbbn_*

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55
export TNS_END_PERCENT = 100

# port buffers
# the placer would buffer the ports with clkdlybuf4s15_1, a delay cell, so it is given the cell that match_code.tcl
# puts on the code
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# clock tree
# the tree of the default clkbuf_16 spent about 0.43 mW at 200 MHz in OpenSTA's estimate, 0.30 mW with these
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8

# timing repair after the clock tree
# the port budgets count from the built tree, so the SDC is read again before repair (post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# runs
NUM_CORES_LIMIT ?= 2
export NUM_CORES := $(shell n=$$(nproc); echo $$(( n < $(NUM_CORES_LIMIT) ? n : $(NUM_CORES_LIMIT) )))
export OR_SEED = 42
