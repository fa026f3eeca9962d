COLZA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = colza_seq
export DESIGN_NICKNAME = colza_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(COLZA_ROOT)/rtl/colza_seq.sv
export SDC_FILE = $(COLZA_ROOT)/flow/colza_seq.sdc
export ABC_CLOCK_PERIOD_IN_PS = 100000

# the stock flow unsets SDC_FILE before clock tree synthesis, so post_cts.tcl reads this one
export COLZA_SDC_FILE = $(COLZA_ROOT)/flow/colza_seq.sdc

# floorplan
export DIE_AREA = 0 0 120.48 124.74
export CORE_AREA = 20.16 22.68 100.32 102.06
export PLACE_DENSITY = 0.5

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# clock tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(COLZA_ROOT)/flow/post_cts.tcl
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS = $(COLZA_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(COLZA_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL = 1
