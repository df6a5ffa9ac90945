# Stohold controller on sky130hd

export DESIGN_NAME = stohold_ctrl
export PLATFORM = sky130hd

STOHOLD_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(STOHOLD_ROOT)/rtl/stohold_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(STOHOLD_ROOT)/rtl
export SDC_FILE = $(STOHOLD_ROOT)/flow/constraint.sdc

# Corners
# Repair sees both corners, not only the platform's typical one. The kit has no
# 125 C view, so its slow view at 100 C and 1.60 V, below the 1.71 V minimum
# supply, stands in for the hot end.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The grid puts a met4 strap on the core's edge, with via stacks on every
# rail. With the default 1 um margin their met3 landings sit beside the met3
# pins and leave spacing violations that detailed routing can't clear.
export CORE_UTILIZATION = 40
export CORE_MARGIN = 5

# Reports
export POST_FINAL_REPORT_TCL = $(STOHOLD_ROOT)/flow/corner_slack.tcl
