BIST_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
BIST_ROOT := $(abspath $(BIST_FLOW_DIR)/../..)

# DESIGN
export DESIGN_NAME = limnand_bist
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(BIST_ROOT)/rtl/limnand_bist.sv
export SDC_FILE = $(BIST_FLOW_DIR)constraint.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too. Clusters of 8 keep the leaves within it,
# and a short buffer distance puts a buffer at every branch of this small tree, where
# 100 um left the root driving all 16 leaf buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 20

# ROUTING
export MAKE_TRACKS = $(BIST_FLOW_DIR)tracks.tcl
export FASTROUTE_TCL = $(BIST_FLOW_DIR)fastroute.tcl

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# RUN
export NUM_CORES = 2
export OR_SEED = 1
