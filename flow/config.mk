# ==============================================================================
# config.mk                          counter through the stock ihp-sg13g2 flow
# ==============================================================================

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = counter
export PLATFORM    = ihp-sg13g2

# ------------------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------------------

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/counter.sdc

# The SDC sets its periods through variables, which the platform's search
# for the first period can't read. ABC gets the SPIKE period.
export ABC_CLOCK_PERIOD_IN_PS = 279000

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the path goes again
# under a name of the project's own.
export COUNTER_SDC = $(FLOW_DIR)/counter.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# The power ring needs a core of 100 um or more and 20 um of die around it.
export DIE_AREA      = 0 0 150 150
export CORE_AREA     = 20 20 130 130
export PLACE_DENSITY = 0.60

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree too, at the leaves and the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired in POST_CTS_TCL, after the SDC is read again with the
# tree built, so that port delays count from the propagated clock.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

# The platform's tracks miss the cells' grid.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells break rule M1.b, so filler cells only. They are placed before
# detailed routing, where they come out clean.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
