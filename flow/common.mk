# Settings that both controllers share, included by flow/ramp_ctrl.mk and flow/ramp_array_ctrl.mk
export PLATFORM = sky130hd
export SYNTH_HDL_FRONTEND = slang

# timing corners for repair
# The IP runs from 1.71 to 1.89 V and 0 to 85 C. The kit has no Liberty at those points, so we
# bracket them with ss at 1.60 V and ff at 1.95 V. Both are taken at -40 C, because at 1.60 V the
# cold ss library is about 1 ns slower on ramp_ctrl's worst path than the one at 100 C.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
export TNS_END_PERCENT = 100

export EQUIVALENCE_CHECK = 0
