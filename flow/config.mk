# ----------------------------------------------------------------------------
# config.mk    ORFS design configuration of cal_ctrl
# ----------------------------------------------------------------------------

CAL_CTRL_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CAL_CTRL_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ============================================================================
# Design
# ============================================================================
export DESIGN_NAME        = cal_ctrl
export DESIGN_NICKNAME    = cal_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(CAL_CTRL_FLOW)/../rtl/cal_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CAL_CTRL_FLOW)/cal_ctrl.sdc

# ============================================================================
# Corners
# ============================================================================
# Both views are the PDK's own. The cold slow view is slower than the hot one
# on sky130_fd_sc_hd, and both corners lie outside the 1.7 V to 1.9 V supply
# range of the analog corners.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(CAL_CTRL_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(CAL_CTRL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ============================================================================
# Floorplan and placement
# ============================================================================
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.55

# ============================================================================
# Repair
# ============================================================================
# Hold is repaired to 0.1 ns rather than to zero, so that the routed wires
# and the extracted parasitics cannot take the fast corner below zero.
export HOLD_SLACK_MARGIN  = 0.1

# ============================================================================
# Seed
# ============================================================================
export OR_SEED            = 1
