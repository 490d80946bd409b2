# Stock ORFS flow of the lane logic on ihp-sg13g2
# flow/run.sh copies this folder and rtl/ into the run folder, so every path here is taken from
# the copy.
here := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = lane_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(here)/rtl/*.sv))
export SDC_FILE = $(here)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Four threads unless FLOW_CORES names another count
export NUM_CORES = $(or $(FLOW_CORES),4)
export OR_SEED = 11

# Floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(here)/tracks.tcl
export FASTROUTE_TCL = $(here)/fastroute.tcl
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Root of the clk_125 tree, put in right after synthesis
export PRE_SYNTH_TCL = $(here)/clock_root.tcl

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fanout once more after the global router's antenna diodes
export POST_GLOBAL_ROUTE_TCL = $(here)/fanout.tcl

# and after the detailed router's
export POST_DETAIL_ROUTE_TCL = $(here)/route_fanout.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Metrics reports of the final step only
export SKIP_REPORT_METRICS = 1
export PRE_FINAL_REPORT_TCL = $(here)/metrics.tcl

# Slack at each corner after the final step
export POST_FINAL_REPORT_TCL = $(here)/corners.tcl
