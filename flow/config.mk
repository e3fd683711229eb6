# ----------------------------------------------------------------------
# config.mk  ORFS design configuration of lane_test
# ----------------------------------------------------------------------
LANE_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME        = lane_test
export DESIGN_NICKNAME    = lane_test
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(LANE_FLOW)/../rtl/lane_test.sv)
export SDC_FILE           = $(LANE_FLOW)/lane_test.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan and placement
export CORE_UTILIZATION   = 25
export PLACE_DENSITY      = 0.65

# both Liberty corners repaired, not the typical one alone
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# tracks on the cells' grid
export MAKE_TRACKS        = $(LANE_FLOW)/make_tracks.tcl
export FASTROUTE_TCL      = $(LANE_FLOW)/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(LANE_FLOW)/corner_slack.tcl

export NUM_CORES          = 2
