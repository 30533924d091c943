# ============================================================================
# config.mk    ORFS design configuration of tislope_ctrl
# ============================================================================

export DESIGN_NAME     = tislope_ctrl
export DESIGN_NICKNAME = tislope_ctrl
export PLATFORM        = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES      = $(FLOW_DIR)../logic/tislope_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)tislope_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The flow repairs both corners at once. At 1.6 V the kit's cells are slower
# cold than hot, so the slow corner is ss at -40 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Timing repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100
