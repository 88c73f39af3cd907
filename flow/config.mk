# xo_cal_fsm through the stock OpenROAD flow on sky130hd

FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = xo_cal_fsm
export DESIGN_NICKNAME = xo_cal_fsm
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_DESIGN_DIR)/../rtl/xo_cal_fsm.sv
export SDC_FILE      = $(FLOW_DESIGN_DIR)/constraint.sdc

# Repair at both corners that sign-off times
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# A 1 MHz controller, so area matters and speed does not
export ABC_AREA = 1

# Floorplan
export DIE_AREA      = 0 0 70 70
export CORE_AREA     = 5.52 5.44 64.4 62.56
export PLACE_DENSITY = 0.45

# Timing repair after the tree, against the re-read SDC
export HOLD_SLACK_MARGIN      = 0.25
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DESIGN_DIR)/post_cts.tcl
export FSM_SDC_FILE           = $(SDC_FILE)
