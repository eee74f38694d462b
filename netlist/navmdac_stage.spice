* navmdac residue stage

.subckt navmdac_stage vinp vinn voutp voutn vrefp vrefn p1 p1e p2 p2e cal_strobe cal cal_test trim3 trim2 trim1 trim0 cmp_cal d2 d1 d0 vdd vss

* clocks
xclk p1 p1e p2 p2e cal_strobe cal ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b track_in track_in_b track_cal track_cal_b
+ strobe cal_buf cal_buf_b vdd vss navmdac_clkbuf

* bias
xbias trim3 trim2 trim1 trim0 ibn ibp icomp vdd vss navmdac_bias

* ladder and DAC selects
xladder vrefp vrefn t2 t4 t6 t8 t10 t12 t14 calp caln sel1 sel1_b sel3 sel3_b sel5 sel5_b sel7 sel7_b dach dacl vdd vss
+ navmdac_ladder

* flash, top comparator watching the residue in calibration
xflash vinp vinn voutp voutn t2 t4 t6 t8 t10 t12 t14 cal_buf cal_buf_b ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b
+ strobe icomp th1 th2 th3 th4 th5 th6 cmp_cal vdd vss navmdac_flash

* decode
xdecode th1 th2 th3 th4 th5 th6 cmp_cal ph2 ph2_b cal_buf cal_buf_b cal_test sel1 sel1_b sel3 sel3_b sel5 sel5_b sel7 sel7_b
+ xs xs_b xc xc_b d2 d1 d0 vdd vss navmdac_decode

* amplifier core
xcore vinp vinn dach dacl calp caln t8 voutp voutn voutp voutn ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b
+ track_in track_in_b track_cal track_cal_b xs xs_b xc xc_b ibn ibp vdd vss navmdac_core

* wire loads
* Estimates of the wiring between blocks, until the stage is drawn: each block's own wire is in its
* extraction, and these stand for the runs from the clock buffers, the decode and the ladder to the
* blocks that they feed.
cw_ph1 ph1 vss 20f
cw_ph1_b ph1_b vss 20f
cw_ph1e ph1e vss 20f
cw_ph1e_b ph1e_b vss 20f
cw_ph2 ph2 vss 20f
cw_ph2_b ph2_b vss 20f
cw_ph2e ph2e vss 20f
cw_ph2e_b ph2e_b vss 20f
cw_cal_buf cal_buf vss 20f
cw_cal_buf_b cal_buf_b vss 20f
cw_track_in track_in vss 20f
cw_track_in_b track_in_b vss 20f
cw_track_cal track_cal vss 20f
cw_track_cal_b track_cal_b vss 20f
cw_strobe strobe vss 20f
cw_sel1 sel1 vss 10f
cw_sel1_b sel1_b vss 10f
cw_sel3 sel3 vss 10f
cw_sel3_b sel3_b vss 10f
cw_sel5 sel5 vss 10f
cw_sel5_b sel5_b vss 10f
cw_sel7 sel7 vss 10f
cw_sel7_b sel7_b vss 10f
cw_xs xs vss 15f
cw_xs_b xs_b vss 15f
cw_xc xc vss 15f
cw_xc_b xc_b vss 15f
cw_d2 d2 vss 5f
cw_d1 d1 vss 5f
cw_d0 d0 vss 5f
cw_t2 t2 vss 5f
cw_t4 t4 vss 5f
cw_t6 t6 vss 5f
cw_t8 t8 vss 10f
cw_t10 t10 vss 5f
cw_t12 t12 vss 5f
cw_t14 t14 vss 5f
cw_calp calp vss 10f
cw_caln caln vss 10f
cw_dach dach vss 15f
cw_dacl dacl vss 15f
cw_cmp_cal cmp_cal vss 3f
cw_cal_test cal_test vss 3f
cw_icomp icomp vss 5f
cw_ibn ibn vss 8f
cw_ibp ibp vss 8f
.ends navmdac_stage
