# kd_seq on the stock ORFS flow

export DESIGN_NAME     = kd_seq
export DESIGN_NICKNAME = kd_seq
export PLATFORM        = ihp-sg13g2

export FLOW_DIR      := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export PROJECT_DIR   := $(abspath $(FLOW_DIR)/..)
export VERILOG_FILES  = $(PROJECT_DIR)/rtl/kd_seq.sv
export SDC_FILE       = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair and time both library corners, not the typical one alone
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# Keep the output stage that the RTL instantiates for the sampler and the park switches.
# Timing-driven placement and port buffering would swap it for buffers of their own.
export GPL_TIMING_DRIVEN   = 0
export DONT_BUFFER_PORTS   = 1
export SKIP_BUFFER_REMOVAL = 1

# Tracks on the cells' own grid, with the layer adjustment that goes with them
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Build clock trees only under the two clock gates. CLK drives the two synchroniser flops and the
# two gates directly, because a tree ahead of the gates would run on through every park.
# The library's fanout limit of 8 binds the gated trees as well.
export CTS_ARGS = -clk_nets {hold_clock settle_clock} -sink_clustering_enable -sink_clustering_size 8 \
  -distance_between_buffers 100 -repair_clock_nets

# Fill without decap cells, which leave the router clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
