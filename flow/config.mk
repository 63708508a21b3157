# ORFS configuration of the amplitude decoder on IHP SG13G2

export DESIGN_NAME = therm_dec
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/therm_dec.sv
export SDC_FILE      = $(FLOW_DIR)therm_dec.sdc

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.65

# Timing corners
PLATFORM_LIB_DIR  = $(FLOW_HOME)/platforms/ihp-sg13g2/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Repair past zero so that the 5% derate of the final check still passes
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# Clock tree
# The Liberty fanout limit of 8 also binds the clock buffers, so the leaf clusters are kept
# at 8 sinks and the root gets a buffer every 50 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Routing
export MAKE_TRACKS   = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Filler only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
