# SERTEL controller through the kit's stock OpenROAD flow (ORFS in $FLOW_HOME, platform ihp-sg13g2).
# Run by flow/run_flow.sh (make flow), which sets SERTEL_ROOT and WORK_HOME (build/flow).
export DESIGN_NAME     = sertel_ctrl
export DESIGN_NICKNAME = sertel_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(SERTEL_ROOT)/rtl/sertel_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SERTEL_ROOT)/flow/constraint.sdc
# The SDC again after the clock tree (POST_CTS_TCL), where SDC_FILE is no longer set.
export SERTEL_SDC         = $(SERTEL_ROOT)/flow/constraint.sdc

# Timing at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell corners; synthesis maps at
# the slow one. The flow repairs both corners; the 5% derate is in the SDC.
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)

# About 900 cells: a small core, loosely packed for a clean route.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Hold repaired with margin at the fast corner; setup with a little at the slow one.
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.05

# Clock tree: the Liberty fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Timing repair after the tree with the SDC re-read as propagated (flow/post_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SERTEL_ROOT)/flow/post_cts.tcl

# Routing tracks on the cells' grid and a lighter layer adjustment.
export MAKE_TRACKS   = $(SERTEL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SERTEL_ROOT)/flow/fastroute.tcl

# Fill without decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
