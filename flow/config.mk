# Sequencer on sky130hd, for the stock flow in $(FLOW_HOME)

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

# Sources
export VERILOG_FILES = $(abspath $(FLOW_DIR)../rtl/sequencer.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)sequencer.sdc

# Corners
# ss at -40 C is slower than at 100 C on this 1.6 V library, and ff at -40 C
# is the fastest, so the two bracket the 0 to 70 C range of the tile.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30

# Placement
# Two sites of padding in global placement and one in detailed placement keep
# the router clear of met1 shorts between close pins. Without them one run
# spent over two minutes on its last two violations.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Run
export NUM_CORES = 1
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)slack.tcl
