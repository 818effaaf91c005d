# Controller flow settings
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = tsense_ctrl
export DESIGN_NICKNAME = tsense_ctrl
export PLATFORM = sky130hd

# Sources, read by Yosys's built-in read_slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/tsense_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Corners
SKY130_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and repair
export CORE_UTILIZATION = 40
export HOLD_SLACK_MARGIN = 0.15
export TNS_END_PERCENT = 100

# Run
export OR_SEED = 7
export NUM_CORES = 2
