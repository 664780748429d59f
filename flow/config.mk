# tp_ctrl on the kit's 1.2 V cells, OpenROAD-flow-scripts platform ihp-sg13g2.
# The flow's own `make lvs` fails as installed; flow/run.sh stops at the final stage.
TP_FLOW := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
TP_ROOT := $(realpath $(TP_FLOW)/..)
TP_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = tp_ctrl
export DESIGN_NICKNAME = tp_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(TP_ROOT)/rtl/tp_ctrl.sv
export SDC_FILE      = $(TP_FLOW)/constraint.sdc
# SDC_FILE is unset after synthesis; the post-tree script reads this one
export TP_SDC        = $(TP_FLOW)/constraint.sdc

# KIT LIBERTY
export TYP_LIB_FILES  = $(TP_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(TP_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(TP_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(TYP_LIB_FILES)
export CORNERS        = slow fast

# SYNTHESIS
# Area mapping: speed mapping gave a third more cells, at 32 MHz for nothing
export ABC_AREA = 1

# FLOORPLAN
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.6

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Port budgets follow the built tree: timing is repaired after it, in POST_CTS_TCL
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TP_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# ROUTING
# Tracks on the cells' grid: 0.48 in x, 0.42 in y
export MAKE_TRACKS   = $(TP_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(TP_FLOW)/fastroute.tcl
# The router's seed; the placer takes none
export OR_SEED       = 7

# Filler without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
