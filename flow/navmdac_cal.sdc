# Calibration logic, clocked by p1 at 20 MS/s (the stretch rate, 10 MS/s in normal use)

source /opt/signoff/sdc.tcl

# clock
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
# Every port meets a buf_2 of the stage or of the chip's logic on the other side.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# 5% on cells and nets, early and late, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
# cmp_cal is decided at the strobe (p2 + 5.4 ns at 20 MS/s, about 30 ns after p1 rises) and held
# until the strobe falls, 5 ns after the next p1 rise. The reset comes from the chip's logic on p1.
# The stage reads cal, test and trim from p2 on, so every output must settle within half a period.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 35.0 [get_ports cmp_cal]
set_input_delay {*}$outside -min 5.0 [get_ports cmp_cal]
set_input_delay {*}$outside -max 10.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]
set_output_delay {*}$outside -max 25.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
