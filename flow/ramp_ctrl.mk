# ramp_ctrl on sky130hd, stock ORFS flow
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = ramp_ctrl
export DESIGN_NICKNAME = ramp_ctrl
export VERILOG_FILES = $(PROJECT_DIR)/logic/ramp_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/ramp_ctrl.sdc
export NUM_CORES = 2

include $(FLOW_DIR)/common.mk
