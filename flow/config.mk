# turia_seq on sky130hd

TURIA_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TURIA_ROOT := $(abspath $(TURIA_FLOW_DIR)/..)
TURIA_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = turia_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(TURIA_ROOT)/rtl/turia_seq.sv
export SDC_FILE = $(TURIA_FLOW_DIR)/turia_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Keep the clock gate and delay chain
export POST_SYNTH_TCL = $(TURIA_FLOW_DIR)/keep_cells.tcl

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Buffer only the outputs, which drive the analog enables. A buffer on clk or
# pd_n would sit in front of the clock gate and the delay chain.
export BUFFER_PORTS_ARGS = -outputs -buffer_cell sky130_fd_sc_hd__buf_2

# Timing corners
# At 1.6 V the cells are slower cold than hot, so the slow view is the one at -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(TURIA_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(TURIA_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Run
export OR_SEED = 7
export NUM_CORES = 2
