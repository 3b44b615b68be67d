# ==============================================================================
# config.mk                          OpenROAD flow of the self-test logic
# ==============================================================================

export DESIGN_NAME     = brurx_selftest
export DESIGN_NICKNAME = brurx_selftest
export PLATFORM        = ihp-sg13g2

export PROJECT_ROOT   ?= $(CURDIR)
export VERILOG_FILES   = $(PROJECT_ROOT)/rtl/brurx_selftest.sv
export SDC_FILE        = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The stock flow repairs one corner unless both are named. Setup is repaired
# to a margin, because repair stops at zero slack on its estimated wires.

export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65

# ------------------------------------------------------------------------------
# Clock tree and routing
# ------------------------------------------------------------------------------
# The kit's fanout limit of 8 binds the clock tree too. Tracks on the cells'
# grid and a lighter layer adjustment cut the routing time.

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2
export MAKE_TRACKS      = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL    = $(PROJECT_ROOT)/flow/fastroute.tcl
