# trim_sar through the stock OpenROAD flow (ORFS) for ihp-sg13g2; flow/run.py runs it in a work folder
export FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/trim_sar.sv
export SDC_FILE = $(FLOW_DIR)/trim_sar.sdc
# SDC_FILE is unset by the post-CTS step, so the SDC goes there under a name of its own
export TRIM_SAR_SDC = $(FLOW_DIR)/trim_sar.sdc
# the SDC's clock period is in ns; ABC takes ps
export ABC_CLOCK_PERIOD_IN_PS = 50000

# the stock flow repairs one corner unless given both
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.0

# port budgets follow the tree: the SDC is read again once the tree is built, then timing is repaired
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and the router's layer adjustment
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the core ring takes 16.5 um outside the core (CORE_MARGIN 17.5 leaves 1 um); a 20 um margin keeps the
# pins at the die's edge clear of the ring's via stacks. The 60 um core holds one TopMetal stripe pair
# (offset 13.6 um, pitch 75.6 um) inside the ring.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.5

export NUM_CORES = 2
export OR_SEED = 42
