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
cw_cmp_cal cmp_cal vss 3f
cw_cal_test cal_test vss 3f
cw_icomp icomp vss 5f
cw_ibn ibn vss 8f
cw_ibp ibp vss 8f
.ends navmdac_stage
