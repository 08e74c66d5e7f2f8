# hubeam_ctrl on the stock flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = hubeam_ctrl
export DESIGN_NICKNAME = hubeam_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/hubeam_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/hubeam_ctrl.sdc

# ABC's delay target, which the flow reads from an SDC only when it sets clk_period
export ABC_CLOCK_PERIOD_IN_PS = 20000

# The post-CTS step runs after the flow has unset SDC_FILE, so it reads the constraints from here.
export HUBEAM_SDC = $(FLOW_DIR)/hubeam_ctrl.sdc

# floorplan and placement
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.60

# repair against both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Timing repair after the tree runs from the POST_CTS step, with the SDC read again, so that
# the port budgets follow the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Filler cells go in before detailed routing, and without decaps, so that the router sees them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
