export DESIGN_NAME = stilmon_seq
export PLATFORM    = sky130hd

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/stilmon_seq.sv
export SDC_FILE           = $(PROJECT_DIR)/flow/stilmon_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Timing repair sees both library corners, and synthesis keeps the typical one.
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# The stock tree of clkbuf_16 is far larger than 36 registers need, and it
# took about half of the logic power.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4

# FLOORPLAN
export CORE_UTILIZATION = 55
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.7
