# Trim register on sky130hd, run by proquad/flow.py
FLOW_FOLDER := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = trim_register
export DESIGN_NICKNAME = trim_register
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_FOLDER)/../rtl/trim_register.sv
export SDC_FILE = $(FLOW_FOLDER)/trim_register.sdc
# Yosys's own SystemVerilog reader: read_slang takes one asynchronous load per flop, and
# the register's frame clears have two (rst_n and csb).

# repair at both ends, not at the platform's typical corner alone
LIBERTY_FOLDER = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.5

# per-corner slack for proquad/flow.py
export POST_FINAL_REPORT_TCL = $(FLOW_FOLDER)/corner_slack.tcl
