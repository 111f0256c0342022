FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = satin_sequencer
export DESIGN_NICKNAME = satin_sequencer

export VERILOG_FILES = $(PROJECT_DIR)/rtl/satin_sequencer.sv
export SDC_FILE = $(FLOW_DIR)/satin_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# yosys would recode phase to one-hot and rename its registers, so the fsm pass is skipped
export SYNTH_ARGS = -nofsm

export NUM_CORES = 2

# kit liberty, newer than the flow's own copies
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export CORNERS = slow fast

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# tracks on the cells' own grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree
# liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# routing ends after a fixed count of iterations, and what is left is counted as violations
export DETAILED_ROUTE_END_ITERATION = 20

# filler only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
