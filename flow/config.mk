# ---------------------------------------------------------------------------
# config.mk  stock flow settings for the decoder
# ---------------------------------------------------------------------------

export DESIGN_NAME        = ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(CTRL_ROOT)/rtl/ctrl.sv
export SDC_FILE           = $(CTRL_ROOT)/flow/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- floorplan and placement ----------------------------------------------
export CORE_UTILIZATION   = 40
# At the platform's margin of 17.5 the power ring's via stacks came within
# Metal3 spacing of an edge pin, and detailed routing took three minutes to
# clear that one violation.
export CORE_MARGIN        = 20
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(CTRL_ROOT)/flow/make_tracks.tcl

# ---- timing corners -------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.2

# ---- clock tree -----------------------------------------------------------
# The Liberty fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---- routing --------------------------------------------------------------
export FASTROUTE_TCL      = $(CTRL_ROOT)/flow/fastroute.tcl
export OR_SEED            = 7

# Filler only: the platform's list adds decap cells.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
