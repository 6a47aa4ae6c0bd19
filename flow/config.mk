# skaldo_cal on sg13g2_stdcell through the stock flow
export SKALDO_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export SKALDO_ROOT := $(abspath $(SKALDO_FLOW)/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = skaldo_cal
export DESIGN_NICKNAME = skaldo_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SKALDO_ROOT)/rtl/skaldo_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SKALDO_FLOW)/skaldo_cal.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the post-CTS
# script finds the constraints under this name
export SKALDO_SDC = $(SDC_FILE)

# Corners
# Repair at both ends of VDDL (1.08 V slow, 1.32 V fast), from the kit's own views
export CORNERS = slow fast
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The power ring needs a core of about 100 um, far more than the logic
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export MAKE_TRACKS = $(SKALDO_FLOW)/tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree too, so the leaves are
# clustered by eight at most and the root is split by a buffer distance
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port delays follow the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SKALDO_FLOW)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(SKALDO_FLOW)/fastroute.tcl

# Decap cells break rule M1.b in the kit's DRC
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
