# TIMESAR dual controller for the ORFS flow

include $(dir $(DESIGN_CONFIG))config.mk

export DESIGN_NAME = timesar_dual_ctrl
export DESIGN_NICKNAME = timesar_dual_ctrl
export VERILOG_FILES = $(TIMESAR_ROOT)/rtl/timesar_dual_ctrl.sv $(TIMESAR_ROOT)/rtl/timesar_ctrl.sv
