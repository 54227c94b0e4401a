# ORFS design configuration for phase_control on ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = phase_control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/logic/phase_control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/phase_control.sdc

# The flow unsets SDC_FILE before its CTS hook runs, so the hook reads this copy of the path.
export PHASE_CONTROL_SDC = $(SDC_FILE)

# floorplan
# The stock power grid needs a core about 85 um wide for its TopMetal1 straps, and the
# core edges are put on the site and row grid (0.48 um by 3.78 um).
export DIE_AREA = 0 0 120 120
export CORE_AREA = 17.76 18.9 102.72 102.06
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# repair at both corners, with the platform's SLOW_LIB_FILES and FAST_LIB_FILES
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The Liberty fanout limit of 8 also binds the clock tree, at the leaves and at the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree runs in our own hook, so that the SDC is read again with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The fill goes in after detailed routing, where decap cells are not DRC clean, so they are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
