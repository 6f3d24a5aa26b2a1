export DESIGN_NAME     = tdt_ctrl
export DESIGN_NICKNAME = tdt_ctrl
export PLATFORM        = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/tdt_ctrl.sv)
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs one corner unless it is given both. At 1.60 V the cold
# ss library is slower than the hot one on this design's worst paths, because
# of temperature inversion, so it stands for the slow end.
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# ROUTE
# Iterations are capped by count, so a design that does not converge ends with its
# violations counted rather than running on.
export DETAILED_ROUTE_END_ITERATION = 20
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5
