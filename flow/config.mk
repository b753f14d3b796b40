# Readout controller on the stock flow

FLOW_INPUTS := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = readout_ctrl
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_INPUTS)/readout_ctrl.sv
export SDC_FILE = $(FLOW_INPUTS)/constraint.sdc
export READOUT_SDC = $(FLOW_INPUTS)/constraint.sdc

# Time slow and fast together
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Keep the clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing after the tree against the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_INPUTS)/post_cts.tcl

# Tracks on the cells' own grid
export MAKE_TRACKS = $(FLOW_INPUTS)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_INPUTS)/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
