# noniq_ctrl on the stock sky130hd flow

export DESIGN_NAME     = noniq_ctrl
export DESIGN_NICKNAME = noniq_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(NONIQ_ROOT)/rtl/noniq_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(NONIQ_ROOT)/flow/constraint.sdc

# Repair at both corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# Repair after the tree with its real latencies
# The flow drops SDC_FILE after the floorplan, so the post-CTS step reads the path under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(NONIQ_ROOT)/flow/post_cts.tcl
export NONIQ_SDC              = $(NONIQ_ROOT)/flow/constraint.sdc

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
