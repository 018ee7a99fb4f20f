# cal_ctrl on the stock flow

export DESIGN_NAME = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# Design sources, read through slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/cal_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Clock period
# The period is 20 ns divided by the gate-chain ratio, so it comes from the
# environment that python3 -m sinew.flow sets up after the chain bench.
ifeq ($(strip $(CAL_CTRL_PERIOD_NS)),)
$(error CAL_CTRL_PERIOD_NS must give the clock period in ns (python3 -m sinew.flow sets it))
endif
export ABC_CLOCK_PERIOD_IN_PS = $(shell awk 'BEGIN { printf "%d", $(CAL_CTRL_PERIOD_NS) * 1000 }')

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Synthesis maps onto the slow Liberty, because that corner sets the period.
export LIB_FILES = $(SLOW_LIB_FILES)
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Clock tree
# The kit's Liberty limits fanout to 8, and the clock tree is held to it too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill cells, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Threads
export NUM_CORES = 2
