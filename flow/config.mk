export FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM = asap7
export DESIGN_NAME = athryn_ctrl
export DESIGN_NICKNAME = athryn_ctrl

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/athryn_ctrl.sdc

# the flow reads ABC's target from the SDC's first literal period, which this SDC does not have
export ABC_CLOCK_PERIOD_IN_PS = 1111

# synthesis at the slow corner, repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan and placement
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# margins in ps, beyond the 5% derate that the SDC sets
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN = 20
