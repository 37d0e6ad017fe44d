# ------------------------------------------------------------------------------------------
# config.mk -- pll_ctrl on sky130hd, OpenROAD-flow-scripts' design configuration
# ------------------------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(ROOT)/rtl/sync2.sv $(ROOT)/rtl/ckdiv_mon.sv $(ROOT)/rtl/pll_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/pll_ctrl.sdc
# ABC's target: CKDIV's period (the flow would read the SDC's first period as picoseconds).
# Adders are left to ABC: the kit's ripple half and full adders missed 20 ns at the slow corner.
export ABC_CLOCK_PERIOD_IN_PS = 10000
export ADDER_MAP_FILE :=
# read again after the tree, when the flow has unset SDC_FILE
export PLL_CTRL_SDC = $(SDC_FILE)

# the supply's ends (1.8 V +-5 %, -40 to 105 C): the kit's nearest views outside them, 1.60 V at
# 100 C (none at 1.71 V) and 1.95 V at -40 C; typical for power
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow typ fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export TYP_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# timing repair after the tree, with the ports against its mean arrival (post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# worst slack at each corner, beside the flow's own reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
