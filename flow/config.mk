# SAR logic on ihp-sg13g2, for the stock OpenROAD flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = sar_logic
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_logic.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The flow unsets SDC_FILE before CTS, and the hook after the tree reads the SDC again
export SAR_LOGIC_SDC = $(FLOW_DIR)/constraint.sdc

# kit Liberty, repaired and timed at both corners
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 holds on the clock net too, so leaf clusters stay at 8 sinks and the
# root of the tree is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree is done in our own hook, once the SDC has been read again with the
# propagated clock, so the port budgets count from the real clock arrival.
export SKIP_CTS_REPAIR_TIMING = 1

# Hook scripts written into the run folder by run.py
HOOK_DIR = $(WORK_HOME)/hooks
export MAKE_TRACKS = $(HOOK_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(HOOK_DIR)/fastroute.tcl
export POST_CTS_TCL = $(HOOK_DIR)/post_cts.tcl

# The kit's decap cells are left out of the fill, because fillers go in after detailed routing
# and are never checked against the routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
