# ------------------------------------------------------------------------------
# config.mk  kc_control through the stock flow on sky130hd
# ------------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = kc_control
export DESIGN_NICKNAME = kc_control
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/kc_control.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# SDC_FILE is unset after synthesis, so the hook after the clock tree reads this name
export CONTROL_SDC_FILE = $(FLOW_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

# ABC reads this number in picoseconds. The divider clock at 150 MHz is the faster one.
export ABC_CLOCK_PERIOD_IN_PS = 6667

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------

# The port delays count from the tree's mean arrival, so the repair after the
# clock tree runs in the hook, once the constraints have been read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

export OR_SEED = 1

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
