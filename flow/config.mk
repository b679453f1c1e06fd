# ---------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the corrector logic
# ---------------------------------------------------------------------------

export DESIGN_NAME     = dcc_logic
export DESIGN_NICKNAME = dcc_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(addprefix $(PROJECT_ROOT)/,$(shell sed -n 's/^\(rtl\/[a-z0-9_]*\.sv\)$$/\1/p' $(PROJECT_ROOT)/rtl/dcc_logic.f))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# floorplan, at the first values tried (not tuned); the route closes at them
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# both sign-off corners, so that repair sees slow setup and fast hold
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# The kit's Liberty allows a fanout of 8, which binds the clock tree too
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# tracks on the cells' grid, and global routing with 30 % of each layer held back
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Setup is repaired in the floorplan alone, and hold after the clock tree
export TNS_END_PERCENT         = 5
export SKIP_LAST_GASP          = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export POST_CTS_TCL            = $(PROJECT_ROOT)/flow/post_cts.tcl
