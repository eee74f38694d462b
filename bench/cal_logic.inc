* Calibration logic co-simulated through d_cosim, with bridges and kit output buffers

.subckt navmdac_cal_logic clk rst_n cmp_cal trim3 trim2 trim1 trim0 cal test done flag vdd vss

* analog to logic
ain [%vd(clk vss) %vd(rst_n vss) %vd(cmp_cal vss)] [clk_d rst_n_d cmp_cal_d] cal_logic_in

* logic
alogic [clk_d rst_n_d cmp_cal_d] [trim3_d trim2_d trim1_d trim0_d cal_d test_d done_d flag_d] cal_logic_sim

* logic to analog
aout [trim3_d trim2_d trim1_d trim0_d cal_d test_d done_d flag_d] [trim3_a trim2_a trim1_a trim0_a cal_a test_a done_a flag_a]
+ cal_logic_out

* output buffers
xtrim3 trim3_a vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xtrim2 trim2_a vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xtrim1 trim1_a vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xtrim0 trim0_a vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xcal cal_a vss vss vdd vdd cal sky130_fd_sc_hd__buf_2
xtest test_a vss vss vdd vdd test sky130_fd_sc_hd__buf_2
xdone done_a vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xflag flag_a vss vss vdd vdd flag sky130_fd_sc_hd__buf_2

* XSPICE bridges default to 1 ns delays, so every delay and edge is set here.
.model cal_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model cal_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n

* signoff writes the project root for $ROOT and links the file into the run folder.
.model cal_logic_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/navmdac_cal_cosim.vvp"]

.ends navmdac_cal_logic
