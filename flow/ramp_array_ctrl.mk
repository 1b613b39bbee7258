# ramp_array_ctrl with its 16 column monitors on sky130hd, stock ORFS flow
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = ramp_array_ctrl
export DESIGN_NICKNAME = ramp_array_ctrl
export VERILOG_FILES = $(PROJECT_DIR)/logic/column_monitor.sv $(PROJECT_DIR)/logic/ramp_array_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/ramp_array_ctrl.sdc

# Four threads: signoff starts this flow late in its spec stage, when most cores are free again.
export NUM_CORES = 4

# Two sites of padding a side in global placement and one in detailed placement leave room for pin
# access. Without them the detailed router began with 3,814 violations, mostly shorts on met1, against
# 3,090 with them, and took longer to clear them.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

include $(FLOW_DIR)/common.mk
