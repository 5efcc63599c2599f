SPALS_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SPALS_ROOT := $(abspath $(SPALS_FLOW_DIR)/../..)
SPALS_LIB_DIR := $(PLATFORM_DIR)/lib

export DESIGN_NAME = spals_testctl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(SPALS_ROOT)/rtl/spals_synchroniser.sv $(SPALS_ROOT)/rtl/spals_testctl.sv
export SDC_FILE      = $(SPALS_FLOW_DIR)/constraint.sdc

# synthesis aims at loop_clk, the first clock is not the fastest one
export ABC_CLOCK_PERIOD_IN_PS = 1250

# CORNERS
# the stock flow repairs one corner unless it is given both
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# CLOCK TREE
# the Liberty fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# the platform's tracks miss the cell grid
export MAKE_TRACKS = $(SPALS_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SPALS_FLOW_DIR)/fastroute.tcl

# no decap cells: fill goes in after detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The stock flow's make lvs fails as installed; nothing of it is used.

export NUM_CORES = 2
