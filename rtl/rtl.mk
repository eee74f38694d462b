# Calibration logic: the d_cosim build and the directed Icarus test

RTL_BUILD := build/rtl
RTL_SOURCES := rtl/navmdac_cal.sv
RTL_COSIM := $(RTL_BUILD)/navmdac_cal_cosim.vvp
RTL_TB := $(RTL_BUILD)/navmdac_cal_tb.vvp
RTL_TB_LOG := $(RTL_BUILD)/navmdac_cal_tb.log
IVERILOG_FLAGS := -g2012 -Wall

.PHONY: rtl logic-test

rtl: $(RTL_COSIM)

# ngspice loads this file through ivlng.so; bench/cal_logic.inc names it
$(RTL_COSIM): rtl/navmdac_cal_cosim.sv $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	iverilog $(IVERILOG_FLAGS) -s navmdac_cal_cosim -o $@ $^

$(RTL_TB): tb/navmdac_cal_tb.sv $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	iverilog $(IVERILOG_FLAGS) -s navmdac_cal_tb -o $@ $^

# The test counts every miss, unknown outputs included, and ends with "N passed, N failed".
# A run that stops before that line fails too.
logic-test: $(RTL_TB)
	vvp -n $(RTL_TB) | tee $(RTL_TB_LOG)
	@tail -n 2 $(RTL_TB_LOG) | grep -Eq '^[0-9]+ passed, 0 failed$$' || { echo "logic-test: failed, see $(RTL_TB_LOG)"; exit 1; }

# the logic bench around the stage model and the reset test, outside signoff
.PHONY: logic-bench
logic-bench:
	SIGNOFF_DIR=$(RTL_BUILD)/logic $(PYTHON) -m navmdac.logic
