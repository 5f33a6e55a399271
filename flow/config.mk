# ----------------------------------------------------------------------------
# config.mk    stock OpenROAD flow settings of the FSM
# ----------------------------------------------------------------------------

export DESIGN_NAME        = cyclic_fsm
export DESIGN_NICKNAME    = cyclic_fsm
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/cyclic_fsm.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/cyclic_fsm.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners and repair
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60

# Clock tree, within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Tracks on the cell grid, and a lighter layer adjustment
export MAKE_TRACKS        = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL      = $(PROJECT_ROOT)/flow/fastroute.tcl

# Decap cells left out of the fill
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# Worst slack of each corner, for the flow bench
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
