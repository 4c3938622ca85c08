# ORFS design configuration of puf_ctrl, the logic of sawgrass-key, on ihp-sg13g2.
# flow/flow.py runs it: make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<work folder>/orfs finish

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME     = puf_ctrl
export DESIGN_NICKNAME = puf_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(ROOT_DIR)/rtl/puf_ctrl.sv $(ROOT_DIR)/rtl/trim_fsm.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
# SDC_FILE is unset by the time of POST_CTS_TCL; the SDC is sourced again there under this name
export PUF_SDC            = $(FLOW_DIR)/constraint.sdc

# Repair and judge both extremes, not the typical corner alone
export CORNERS           = slow fast
# The kit's own Liberty (revision 0.1.4; the platform folder holds 0.1.3): slow 1.08 V 125 C, fast 1.32 V -40 C,
# and typical 1.2 V 25 C for synthesis
KIT_LIB_DIR              = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES    = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES     = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# About 420 cells from synthesis, 600 after buffering and the clock tree: a small core, with room
# for the 95 pins on its edge
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Tracks on the cells' grid (0.48 x 0.42 on Metal1 to Metal5) and a routing layer adjustment of 0.3
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The Liberty fanout limit of 8 binds the clock tree too: 8 sinks a leaf, and buffers every 50 um so
# that the root drives no more than 8 (at 100 um it drove 16)
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Port delays follow the built tree: after the tree the SDC is sourced again, then timing is repaired
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# Fillers only: decap cells placed after detailed routing are not clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
