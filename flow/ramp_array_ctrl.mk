# ramp_array_ctrl with its 16 column monitors on sky130hd, stock ORFS flow
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = ramp_array_ctrl
export DESIGN_NICKNAME = ramp_array_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/logic/column_monitor.sv $(PROJECT_DIR)/logic/ramp_array_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/ramp_array_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners for repair, as for ramp_ctrl (flow/ramp_ctrl.mk)
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
# Two sites of padding a side in global placement and one in detailed placement leave room for pin
# access. Without them the detailed router began with 3,814 violations, mostly shorts on met1, against
# 3,090 with them, and took longer to clear them.
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
export TNS_END_PERCENT = 100
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

export EQUIVALENCE_CHECK = 0

# Four threads: signoff starts this flow late in its spec stage, when most cores are free again.
export NUM_CORES = 4
