# phase table on the stock ORFS flow, sky130hd
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = phase_table
export DESIGN_NICKNAME = phase_table
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/phase_table.sv
export SDC_FILE = $(FLOW_DIR)/phase_table.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# the stock flow repairs one corner unless it is given both
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# repair margins: room for the 5% derate that sign-off adds
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
