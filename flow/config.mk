# ------------------------------------------------------------------------------
# config.mk    OpenROAD flow settings for the test-mode counter
# ------------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ==============================================================================
# Design
# ==============================================================================

export DESIGN_NAME        = cleduty_counter
export DESIGN_NICKNAME    = cleduty_counter
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/cleduty_counter.sv)
export VERILOG_TOP_PARAMS = WINDOW 2048
export SDC_FILE           = $(FLOW_DIR)/cleduty_counter.sdc

# ==============================================================================
# Corners
# ==============================================================================

# The flow repairs against both corners, not only the typical Liberty
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ==============================================================================
# Floorplan and run
# ==============================================================================

export CORE_UTILIZATION      = 40
export PLACE_DENSITY         = 0.60
export OR_SEED               = 7
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/report.tcl
