# alric_ctrl on sky130hd, from the SystemVerilog sources to a routed layout
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME = alric_ctrl
export DESIGN_NICKNAME = alric_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/alric_ctrl.sdc

# fb, the faster of the two clocks
export ABC_CLOCK_PERIOD_IN_PS = 10500

# timing corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

export OR_SEED = 1
export NUM_CORES = 2

# per-corner slack and final checks after the flow's own report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_checks.tcl
