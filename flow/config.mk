# cal_ctrl on sky130hd through the stock ORFS flow

FLOW_PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
CELL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_PROJECT)/rtl/cal_ctrl.sv
export SDC_FILE = $(FLOW_PROJECT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# Slow and fast Liberty corners
# The logic runs from 1.62 to 1.98 V over -40 to 85 C. ss at 1.60 V is the
# slow bound, and at -40 C its flops and gates are slower than at 100 C
# (temperature inversion at low overdrive). The kit stops at 1.95 V, so ff at
# 1.95 V and -40 C, with the faster flops and clock buffers of the two 1.95 V
# views, is the fast bound, and the 5% early derate covers the last 30 mV.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

export OR_SEED = 1
export NUM_CORES = 8
