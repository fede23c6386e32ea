export DESIGN_NAME = conv_ctrl
export PLATFORM = sky130hd

CONFIG_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(CONFIG_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(PROJECT_DIR)/rtl/conv_ctrl.sv
export SDC_FILE = $(CONFIG_DIR)/conv_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export NUM_CORES = 2

# TIMING CORNERS
# Both at -40 C, outside the channel's 0 to 70 C. At 1.60 V the ss cells are
# slower cold than at 100 C (setup slack 9.96 against 10.41 ns), and ff at
# 1.95 V is fastest cold.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# CLOCK TREE
# The default tree, five clkbuf_16 for 34 registers, put the flow's own power
# estimate a third above this one.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
