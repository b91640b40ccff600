# ORFS design configuration of the tuner logic; run.sh sets TEXVELL_ROOT

TEXVELL_FLOW := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))

ifeq ($(TEXVELL_ROOT),)
  $(error TEXVELL_ROOT is not set)
endif
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
ifeq ($(wildcard $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib),)
  $(error the kit's Liberty is not under $(KIT_LIB))
endif

export DESIGN_NAME = tuner
export PLATFORM = ihp-sg13g2

# Design
export VERILOG_FILES = $(TEXVELL_ROOT)/rtl/tuner.sv
export VERILOG_INCLUDE_DIRS = $(TEXVELL_ROOT)/rtl
export SYNTH_HDL_FRONTEND = slang
# Area mapping, since the paths between registers keep most of the period at 60 MHz
# (finish report of flow/run.sh)
export ABC_AREA = 1
export SDC_FILE = $(TEXVELL_FLOW)/tuner.sdc
# ORFS unsets SDC_FILE after synthesis; the repair after the tree reads this one.
export TUNER_SDC = $(TEXVELL_FLOW)/tuner.sdc

# Corners
# The kit's own Liberty, one revision newer than the platform's copy
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.7
export MAKE_TRACKS = $(TEXVELL_FLOW)/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TEXVELL_FLOW)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(TEXVELL_FLOW)/fastroute.tcl
# No decap: fill only, placed before detailed routing
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
export PRE_DETAIL_ROUTE_TCL = $(TEXVELL_FLOW)/fill.tcl
