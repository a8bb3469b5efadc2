# ============================================================================
# config.mk : ORFS configuration of pll_ctrl on asap7
# ============================================================================

PROJECT_ROOT := $(realpath $(dir $(DESIGN_CONFIG))/..)

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
export PLATFORM             = asap7
export DESIGN_NAME          = pll_ctrl
export DESIGN_NICKNAME      = pll_ctrl
export VERILOG_FILES        = $(PROJECT_ROOT)/rtl/pll_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(PROJECT_ROOT)/flow/constraint.sdc

# SDC_FILE is unset before the CTS stage, so the repair step reads this one
export QUAVEL_SDC           = $(SDC_FILE)

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
# The platform defaults to its fast corner, so synthesis is set to the slow
# one. Repair runs at both corners.
export CORNER               = WC
export CORNERS              = slow fast
export SLOW_LIB_FILES       = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES       = $(BC_NLDM_LIB_FILES)

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------
export CORE_UTILIZATION     = 40
export CORE_ASPECT_RATIO    = 1
export CORE_MARGIN          = 2
export PLACE_DENSITY        = 0.60

# ---------------------------------------------------------------------------
# Timing repair
# ---------------------------------------------------------------------------
# Margins in ps. The hold margin covers the 5% early derate of sign-off,
# which the flow does not apply.
export HOLD_SLACK_MARGIN    = 10
export SETUP_SLACK_MARGIN   = 0

# The stock repair after the clock tree is replaced by post_cts.tcl, which
# sources the constraints again once the tree is built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL         = $(PROJECT_ROOT)/flow/post_cts.tcl

# CI shares its cores with the ngspice benches
export NUM_CORES            = 2
