# sar_ctrl through the stock OpenROAD-flow-scripts flow on ihp-sg13g2 (scripts/flow.py runs it)
HURRYWAKE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
HURRYWAKE_ROOT := $(abspath $(HURRYWAKE_FLOW)/..)

export DESIGN_NAME     = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM        = ihp-sg13g2

# SystemVerilog (typedef enum, casts): the slang front end, which defines SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(HURRYWAKE_ROOT)/rtl/sar_ctrl.sv
export SDC_FILE      = $(HURRYWAKE_FLOW)/constraint.sdc
# SDC_FILE is unset by the post-CTS hook; it reads this one
export HURRYWAKE_SDC = $(HURRYWAKE_FLOW)/constraint.sdc

# repair at both corners, with a hold margin
export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(HURRYWAKE_FLOW)/make_tracks.tcl

# CLOCK TREE: Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HURRYWAKE_FLOW)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(HURRYWAKE_FLOW)/fastroute.tcl
# no decap cells: they break M1.b beside some cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
