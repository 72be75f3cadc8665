# dac10_ctrl in the kit's OpenROAD flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Name the design and its sources
export DESIGN_NAME = dac10_ctrl
export DESIGN_NICKNAME = dac10_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/dac10_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/dac10_ctrl.sdc

# Read the RTL with slang, because Yosys's own reader stops at the localparam real line
export SYNTH_HDL_FRONTEND = slang

# Give ABC the period in picoseconds, because the flow hands it the SDC's nanoseconds as picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 50000

# Time at the slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Size the core
export CORE_UTILIZATION = 40

# Repair with a small margin
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Repair after CTS in post_cts.tcl, against the built tree and the derate.
# The flow unsets SDC_FILE before that script runs, so the SDC is passed as DAC10_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export DAC10_SDC = $(SDC_FILE)

# Count unrouted nets into the route log for the flow bench
export POST_DETAIL_ROUTE_TCL = $(FLOW_DIR)/post_route.tcl
