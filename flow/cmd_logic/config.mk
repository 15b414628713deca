# ==============================================================================
# config.mk : stock OpenROAD flow settings for cmd_logic
# ==============================================================================

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = cmd_logic
export DESIGN_NICKNAME    = cmd_logic
export PLATFORM           = sky130hd
export PROJECT_HOME      := $(abspath $(dir $(DESIGN_CONFIG))/../..)

export VERILOG_FILES      = $(PROJECT_HOME)/rtl/cmd_ctrl.sv \
                            $(PROJECT_HOME)/rtl/cmd_gray2bin.sv \
                            $(PROJECT_HOME)/rtl/cmd_logic.sv
export SDC_FILE           = $(PROJECT_HOME)/flow/cmd_logic/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Repair timing at the slow and the fast corner, not only at the typical one
KIT_LIB_DIR              = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and effort
# ------------------------------------------------------------------------------

export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export NUM_CORES         = 2

# ------------------------------------------------------------------------------
# Report hooks
# ------------------------------------------------------------------------------

export PRE_FINAL_REPORT_TCL  = $(PROJECT_HOME)/flow/cmd_logic/names.tcl
export POST_FINAL_REPORT_TCL = $(PROJECT_HOME)/flow/cmd_logic/corners.tcl
