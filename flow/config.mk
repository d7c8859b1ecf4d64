# Bank of 16 columns in ORFS

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Design
export DESIGN_NAME = bank16
export DESIGN_NICKNAME = bank16
export PLATFORM = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/bank.sv $(PROJECT_DIR)/rtl/column.sv $(FLOW_RUN)/bank16.v
export SDC_FILE = $(FLOW_DIR)/bank16.sdc

# Corners
export LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Routing grid
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock tree
# Build no delay chains to balance the gated trees against the free-running
# one, because they put each clock gate's latch late against its AND gate and
# toggle on every edge. Small buffers keep the free-running tree's power low.
# Each column's sync_clk drives four pins, so it is left to its AND gate and
# only the nets past the fanout limit of 8 get a tree.
COLUMN_CLOCKS := $(foreach index,0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15,column$(index).capture_clk)
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_1 sg13g2_buf_2
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -buf_list {$(CTS_BUF_LIST)} \
  -no_insertion_delay -dont_use_dummy_load -clk_nets {clk bank.slow_clk $(COLUMN_CLOCKS)}

# Timing repair
# Repair after the tree in POST_CTS_TCL, where the port budgets follow the
# built tree. ORFS has unset SDC_FILE by then, so the SDC goes by BANK16_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export BANK16_SDC = $(FLOW_DIR)/bank16.sdc
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1
