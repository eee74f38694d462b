* navmdac_flash: seven comparators on the ladder taps

.subckt navmdac_flash inp inn altp altn t2 t4 t6 t8 t10 t12 t14 cal cal_b ph1 ph1_b ph1e ph1e_b ph2 ph2_b
+ ph2e ph2e_b strobe ib th1 th2 th3 th4 th5 th6 th7 vdd vss

* normal comparators
* Calibration is tied off here and the unused residue inputs sit on the signal, so no plate floats.
xcomp1 inp inn t2 t14 inp inn vss vdd ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b vss ib th1 thb1 vdd vss
+ navmdac_comp
xcomp2 inp inn t4 t12 inp inn vss vdd ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b vss ib th2 thb2 vdd vss
+ navmdac_comp
xcomp3 inp inn t6 t10 inp inn vss vdd ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b vss ib th3 thb3 vdd vss
+ navmdac_comp
xcomp4 inp inn t8 t8 inp inn vss vdd ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b vss ib th4 thb4 vdd vss
+ navmdac_comp
xcomp5 inp inn t10 t6 inp inn vss vdd ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b vss ib th5 thb5 vdd vss
+ navmdac_comp
xcomp6 inp inn t12 t4 inp inn vss vdd ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b vss ib th6 thb6 vdd vss
+ navmdac_comp

* top comparator, also the calibration detector
xcomp7 inp inn t14 t2 altp altn cal cal_b ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b strobe ib th7 thb7
+ vdd vss navmdac_comp

* wire
cwib ib vss 5f
cwinp inp vss 10f
cwinn inn vss 10f
cwaltp altp vss 5f
cwaltn altn vss 5f
cwth1 th1 vss 4f
cwth2 th2 vss 4f
cwth3 th3 vss 4f
cwth4 th4 vss 4f
cwth5 th5 vss 4f
cwth6 th6 vss 4f
cwth7 th7 vss 4f

.ends navmdac_flash
