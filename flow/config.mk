# ============================================================================
# config.mk  --  ORFS configuration of lna_wake on ihp-sg13g2
# ============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = lna_wake
export DESIGN_NICKNAME = lna_wake
export PLATFORM        = ihp-sg13g2

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export VERILOG_FILES      = $(ROOT_DIR)/rtl/lna_wake.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/lna_wake.sdc

# SDC_FILE is unset by the time the post-CTS hook runs, so the hook reads
# the constraints under this name.
export LNA_WAKE_SDC = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The stock flow repairs the typical library alone unless both corners are named.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

# The stock grid's TopMetal1 straps did not fit the 39 um core of 35%
# utilisation (PDN-0185), so the utilisation is low for so small a design.
export CORE_UTILIZATION = 15
export CORE_MARGIN      = 17.5
export PLACE_DENSITY    = 0.60

# The platform's tracks miss the cell grid, and routing on them was seen to
# take three times as long.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired in the hook, on the built tree with the SDC read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ----------------------------------------------------------------------------
# Routing and finish
# ----------------------------------------------------------------------------

# Decap cells are left out of the fill placed after detailed routing, as they
# were not clean there on this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
