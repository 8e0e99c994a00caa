# ------------------------------------------------------------------------------
# config.mk   ORFS settings of the calibration logic
# ------------------------------------------------------------------------------

export DESIGN_NAME          = calibration
export DESIGN_NICKNAME      = calibration
export PLATFORM             = ihp-sg13g2

export VERILOG_FILES        = $(DESIGN_DIR)/../rtl/calibration.sv
export SDC_FILE             = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND   = slang

# Corners
# The stock flow repairs one corner unless it is given both. It repairs
# without the 5% derate of the final timing, so hold is fixed with a margin.
export CORNERS              = slow fast
export SLOW_LIB_FILES       = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES       = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN    = 0.1

# Floorplan and placement
export CORE_UTILIZATION     = 35
export PLACE_DENSITY        = 0.60
export MAKE_TRACKS          = $(DESIGN_DIR)/make_tracks.tcl

# Clock tree
# The Liberty fanout limit of 8 binds the tree as well, so leaf clusters hold
# eight sinks at most and the root is buffered along its length.
export CTS_CLUSTER_SIZE     = 8
export CTS_BUF_DISTANCE     = 100

# Routing
export FASTROUTE_TCL        = $(DESIGN_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/fill.tcl

# Fill
# The kit's decap cells are left out, and the fill is placed before detailed
# routing, so the router's violation report covers it.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
