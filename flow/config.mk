# ratio_fsm on the stock flow

export DESIGN_NAME = ratio_fsm
export DESIGN_NICKNAME = ratio_fsm
export PLATFORM = ihp-sg13g2

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ratio_fsm.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Time both Liberty corners in every repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.60

# Keep every clock net within the Liberty fanout limit of 8
# CTS builds a tree for CLK alone. Synthesis shares the output gates of
# PHB between switch enables, CTS took them for a subtree and balanced it
# with 5,530 delay buffers, which the core could not place. PHA and PHB
# reach their few latches unbuffered, and the repair after the tree checks
# them with propagated clocks.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
  -sink_clustering_size 8 -clk_nets clk

# Repair after the tree with the project's SDC, clocks propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export RATIO_FSM_SDC = $(SDC_FILE)

# Tracks on the cell grid
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/final_slack.tcl
