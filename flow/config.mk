# ----------------------------------------------------------------------
# config.mk  Tuning logic in the stock OpenROAD flow
# ----------------------------------------------------------------------

LAVBIQ_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LAVBIQ_ROOT := $(abspath $(LAVBIQ_FLOW)/..)

# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------
export DESIGN_NAME        = lavbiq_tune
export DESIGN_NICKNAME    = lavbiq_tune
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(LAVBIQ_ROOT)/logic/lavbiq_tune.sv
export SDC_FILE           = $(LAVBIQ_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------
# The flow repairs one corner unless both are listed
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# ----------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ----------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------
# The platform's tracks miss the cells' grid
export MAKE_TRACKS   = $(LAVBIQ_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(LAVBIQ_FLOW)/fastroute.tcl

# Filler only, because the kit's decap cells in the fill break its rules
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(LAVBIQ_FLOW)/corner_slack.tcl
