FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = gilt_radix_logic
export PLATFORM = sky130hd
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang

# The flow guesses the ABC target from the SDC in picoseconds, but our SDC is in nanoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 250000
export ABC_AREA = 1

# CONSTRAINTS
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export LOGIC_SDC_FILE = $(SDC_FILE)

# CORNERS
# The flow repairs at slow and fast. The typical Liberty is read only by report.tcl, for power.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export TYPICAL_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__tt_025C_1v80.lib

# TIMING REPAIR
# The stock repair after the tree times the ports from the ideal clock edge. It is skipped,
# and post_cts.tcl repairs again once the SDC has been read against the built tree.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# FLOORPLAN AND PLACEMENT
# The detailed router starts from about 2,200 violations, mostly met1 shorts, at 30 % as at 35 %,
# and each of its passes takes about 85 CPU-s, so the smaller die is kept. At 45 % it started from
# 2,890 and still had over 900 in its fourth pass (runs in doc/notes/logic-size.md).
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.5
# The setup slack is over 100 ns of the 250 ns period, so placement need not be timing-driven.
export GPL_TIMING_DRIVEN = 0

# CLOCK TREE
# At 4 MHz small buffers do. The stock choice of clkbuf_16 gave 47 uW of the 101 uW in normal
# frames and about 4,000 um2 of buffers for the 27 gated clocks.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

# The tree is built without balancing the latency of the gated trees. The delay buffers of that
# balancing sat on p1 ahead of the synchronisers and the slots, which run in power-down, and drew
# most of its power. Hold repair after the tree covers the skew that is left.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay \
  -buf_list {$(CTS_BUF_LIST)}

# ROUTING
# These replace the stock detailed_route options, with one access point for each pin added.
# With the stock access points pin access took 177 CPU-s against 58, each time it ran.
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pre_global_route.tcl
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 \
  -min_access_points 1
