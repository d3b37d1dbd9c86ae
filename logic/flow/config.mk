# cal_sar on sg13g2_stdcell
export DESIGN_NAME     = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM        = ihp-sg13g2

# paths from this file, wherever the flow runs
CAL_SAR_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export CAL_SAR_FLOW
LOGIC_DIR := $(patsubst %/,%,$(dir $(CAL_SAR_FLOW)))

export VERILOG_FILES = $(LOGIC_DIR)/cal_sar.sv
export SDC_FILE      = $(CAL_SAR_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow's guess from the SDC misses a period set through a Tcl variable.
export ABC_CLOCK_PERIOD_IN_PS = 31250

# repair and time both corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# Liberty's fanout limit of 8 binds the tree's leaves and root too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The SDC is sourced again once the tree exists, so that the port delays see the built
# clock, and the repair then runs in the hook. The flow erases SDC_FILE before that point.
export SKIP_CTS_REPAIR_TIMING = 1
export CAL_SAR_SDC  = $(SDC_FILE)
export POST_CTS_TCL = $(CAL_SAR_FLOW)/post_cts.tcl

# tracks on the cells' grid
export MAKE_TRACKS   = $(CAL_SAR_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(CAL_SAR_FLOW)/fastroute.tcl

# Decap cells between the cells break the routing, so fill with filler cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
