# BISQ code register flow settings

BISQ_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = bisq_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(BISQ_ROOT)/rtl/bisq_ctrl.sv
export SDC_FILE = $(BISQ_ROOT)/flow/bisq_ctrl/constraint.sdc

# Repair and report at both ends of the supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan with room between the pins and the power stripes
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.6

# Report each corner's worst slack after extraction
export POST_FINAL_REPORT_TCL = $(BISQ_ROOT)/flow/bisq_ctrl/corner_slack.tcl
