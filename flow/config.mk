# ============================================================================
# config.mk                 stock-flow settings for bunip_ctrl
# ============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = bunip_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/bunip_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners
# The kit has no Liberty at 1.62 or 1.98 V. The slow corner takes 1.60 V,
# just under the supply range, and the fast corner the kit's fastest view.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The core spans two met4 and two met5 straps of the platform's grid, so
# the power grid reaches every row of this small block.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5 5 65 65

# slack at each corner
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/slack.tcl
