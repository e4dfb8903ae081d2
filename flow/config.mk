# OpenROAD-flow-scripts configuration of test_control on ihp-sg13g2
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = test_control
export DESIGN_NICKNAME = test_control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)../rtl/test_control.sv
export SDC_FILE = $(FLOW_DIR)test_control.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners, both repaired by the flow
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 140 140
export CORE_AREA = 25 25 115 115
export PLACE_DENSITY = 0.5

# The Liberty fanout limit of 8 also binds the clock tree, so leaves take eight sinks at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cell grid, so we lay our own.
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Decap cells left out of the fill, because they break the rules once placed after routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
