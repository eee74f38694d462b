* navmdac_ladder: res_high_po reference string and DAC select gates

.subckt navmdac_ladder vrefp vrefn t2 t4 t6 t8 t10 t12 t14 calp caln sel1 sel1_b sel3 sel3_b sel5 sel5_b
+ sel7 sel7_b dach dacl vdd vss

* string
* Sixteen 125 ohm segments make 2 kohm. Taps 13 and 3 are calp and caln themselves.
* Each segment is four 500 ohm strips in parallel (60 ohm head plus 440 ohm body at w = 5.73, l = 7.54),
* repeated so that each strip draws its own mismatch. The DAC level's error goes straight into the
* residue, and the heads' mismatch (6.3 %/sqrt(w)) sets it: one 0.92 um strip a segment (1.3 % each)
* gave a worst-of-code residue error of 5.8 mV median and 13 mV at most over 200 ladders, four long
* strips 0.9 mV median and 3.0 mV at most (0.21 % each, 173 um2 a segment). Same 2 kohm within 0.3 %.
xr1a vrefn t1 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr1b vrefn t1 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr1c vrefn t1 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr1d vrefn t1 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr2a t1 t2 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr2b t1 t2 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr2c t1 t2 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr2d t1 t2 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr3a t2 caln vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr3b t2 caln vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr3c t2 caln vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr3d t2 caln vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr4a caln t4 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr4b caln t4 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr4c caln t4 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr4d caln t4 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr5a t4 t5 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr5b t4 t5 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr5c t4 t5 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr5d t4 t5 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr6a t5 t6 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr6b t5 t6 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr6c t5 t6 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr6d t5 t6 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr7a t6 t7 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr7b t6 t7 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr7c t6 t7 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr7d t6 t7 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr8a t7 t8 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr8b t7 t8 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr8c t7 t8 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr8d t7 t8 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr9a t8 t9 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr9b t8 t9 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr9c t8 t9 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr9d t8 t9 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr10a t9 t10 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr10b t9 t10 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr10c t9 t10 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr10d t9 t10 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr11a t10 t11 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr11b t10 t11 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr11c t10 t11 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr11d t10 t11 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr12a t11 t12 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr12b t11 t12 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr12c t11 t12 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr12d t11 t12 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr13a t12 calp vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr13b t12 calp vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr13c t12 calp vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr13d t12 calp vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr14a calp t14 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr14b calp t14 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr14c calp t14 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr14d calp t14 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr15a t14 t15 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr15b t14 t15 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr15c t14 t15 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr15d t14 t15 vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr16a t15 vrefp vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr16b t15 vrefp vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr16c t15 vrefp vss sky130_fd_pr__res_high_po w=5.73 l=7.54
xr16d t15 vrefp vss sky130_fd_pr__res_high_po w=5.73 l=7.54

* DAC selects
* Every gate is at most 234 ohm at slow_cold from 0.5 to 1.3 V (peak near 0.95 V), which keeps the
* DAC path into the 4C input near 1 ns. Drains face dach and dacl, so the shared inner fingers keep
* the four idle gates on each line light.
xs1h dach sel1 t9 vss sky130_fd_pr__nfet_01v8_lvt w=34 l=0.15 nf=2 ad=4.93 as=9.86 pd=34.58 ps=69.16 ; switch, 250 ohm at slow_cold
xs1h2 dach sel1_b t9 vdd sky130_fd_pr__pfet_01v8_lvt w=68 l=0.35 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 ; switch, 250 ohm at slow_cold
xs1l dacl sel1 t7 vss sky130_fd_pr__nfet_01v8_lvt w=34 l=0.15 nf=2 ad=4.93 as=9.86 pd=34.58 ps=69.16 ; switch, 250 ohm at slow_cold
xs1l2 dacl sel1_b t7 vdd sky130_fd_pr__pfet_01v8_lvt w=68 l=0.35 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 ; switch, 250 ohm at slow_cold
xs3h dach sel3 t11 vss sky130_fd_pr__nfet_01v8_lvt w=34 l=0.15 nf=2 ad=4.93 as=9.86 pd=34.58 ps=69.16 ; switch, 250 ohm at slow_cold
xs3h2 dach sel3_b t11 vdd sky130_fd_pr__pfet_01v8_lvt w=68 l=0.35 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 ; switch, 250 ohm at slow_cold
xs3l dacl sel3 t5 vss sky130_fd_pr__nfet_01v8_lvt w=34 l=0.15 nf=2 ad=4.93 as=9.86 pd=34.58 ps=69.16 ; switch, 250 ohm at slow_cold
xs3l2 dacl sel3_b t5 vdd sky130_fd_pr__pfet_01v8_lvt w=68 l=0.35 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 ; switch, 250 ohm at slow_cold
xs5h dach sel5 calp vss sky130_fd_pr__nfet_01v8_lvt w=34 l=0.15 nf=2 ad=4.93 as=9.86 pd=34.58 ps=69.16 ; switch, 250 ohm at slow_cold
xs5h2 dach sel5_b calp vdd sky130_fd_pr__pfet_01v8_lvt w=68 l=0.35 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 ; switch, 250 ohm at slow_cold
xs5l dacl sel5 caln vss sky130_fd_pr__nfet_01v8_lvt w=34 l=0.15 nf=2 ad=4.93 as=9.86 pd=34.58 ps=69.16 ; switch, 250 ohm at slow_cold
xs5l2 dacl sel5_b caln vdd sky130_fd_pr__pfet_01v8_lvt w=68 l=0.35 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 ; switch, 250 ohm at slow_cold
xs7h dach sel7 t15 vss sky130_fd_pr__nfet_01v8_lvt w=34 l=0.15 nf=2 ad=4.93 as=9.86 pd=34.58 ps=69.16 ; switch, 250 ohm at slow_cold
xs7h2 dach sel7_b t15 vdd sky130_fd_pr__pfet_01v8_lvt w=68 l=0.35 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 ; switch, 250 ohm at slow_cold
xs7l dacl sel7 t1 vss sky130_fd_pr__nfet_01v8_lvt w=34 l=0.15 nf=2 ad=4.93 as=9.86 pd=34.58 ps=69.16 ; switch, 250 ohm at slow_cold
xs7l2 dacl sel7_b t1 vdd sky130_fd_pr__pfet_01v8_lvt w=68 l=0.35 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 ; switch, 250 ohm at slow_cold

.ends navmdac_ladder
