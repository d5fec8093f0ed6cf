# ----------------------------------------------------------------------------
# config.mk  stock flow settings of the controller
# ----------------------------------------------------------------------------

NAICHOP_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = naichop_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(NAICHOP_FLOW)../rtl/naichop_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(NAICHOP_FLOW)naichop_ctrl.sdc

# Floorplan
export CORE_UTILIZATION = 40

# Corners
# Both views are at -40 C. At 1.6 V the cells are slower cold than hot, and
# ff is fastest cold.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
