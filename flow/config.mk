# ORFS configuration of the calibration logic (navmdac_cal) on sky130hd
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = navmdac_cal
export DESIGN_NICKNAME = navmdac_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/navmdac_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/navmdac_cal.sdc
# The flow would read the SDC's period (ns) as picoseconds for ABC, so the period is given here.
export ABC_CLOCK_PERIOD_IN_PS = 50000
export ABC_AREA = 1

# timing corners
# The Liberty corners lie just outside the stage's own: ss at 1.60 V and -40 C below slow_cold
# (1.71 V), and ff at 1.95 V and 100 C above fast_hot (1.89 V, 85 C).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# floorplan
# The block is a few dozen cells. The core holds two met4 and two met5 straps of the stock grid.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.35

# timing repair
# The stock repair after the tree is skipped, so that the SDC can be read again once the
# clock is propagated (post_cts.tcl). The hold margin covers the gap between the flow's
# estimate after placement and the extraction after routing.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export NAVMDAC_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1

# slack of each corner, written beside the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
