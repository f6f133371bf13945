# Decision logic on sky130hd, for the stock flow in $(FLOW_HOME)
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = mdac_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/mdac_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Repair corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# Only the decisions get port buffers. A buffer after the select registers would take about 0.4 ns of the
# outputs' 2 ns at the slow corner, and the RTL has the selects leave flip-flops directly.
export BUFFER_PORTS_ARGS = -inputs

# Detailed routing seed
export OR_SEED = 7
