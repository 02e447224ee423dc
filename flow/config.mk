# vitrim_wake on ihp-sg13g2, through the stock flow
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = vitrim_wake
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/vitrim_wake.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# vddd spans 1.08 to 1.32 V, so both ends are repaired and timed
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# small die: 13 flops and their logic take about 950 um2, but the stock grid's TopMetal straps
# need a core wider than 51 um (PDN-0185)
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.6

# the Liberty's fanout limit of 8 holds for the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# no decap cells in the fill: their leakage would count against the always-on domain
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
