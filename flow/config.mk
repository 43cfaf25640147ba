# ===========================================================================
# config.mk    Phase generator settings for the stock ORFS flow
# ===========================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT  := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME        = fultap_phase
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT)/rtl/fultap_phase.sv
export SDC_FILE           = $(FLOW_DIR)/fultap_phase.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

export CORE_UTILIZATION   = 35
export CORE_ASPECT_RATIO  = 1
export PLACE_DENSITY      = 0.60

# ---------------------------------------------------------------------------
# Clock tree, routing and fill
# ---------------------------------------------------------------------------

# Liberty's fanout limit of 8 holds on the clock nets too: it binds the
# leaves, and a buffer every 50 um keeps the root within it.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 50

export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# plain fill without the kit's decap cells, placed ahead of detailed routing
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

export NUM_CORES          = 2
