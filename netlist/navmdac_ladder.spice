* navmdac_ladder: res_high_po reference string and DAC select gates

.subckt navmdac_ladder vrefp vrefn t2 t4 t6 t8 t10 t12 t14 calp caln sel1 sel1_b sel3 sel3_b sel5 sel5_b
+ sel7 sel7_b dach dacl vdd vss

* string
* Sixteen 125 ohm segments (58.8 ohm head plus 66.2 ohm body at w = 5.73) make 2 kohm. Taps 13 and 3
* are calp and caln themselves.
xr1 vrefn t1 vss sky130_fd_pr__res_high_po w=5.73 l=0.92
xr2 t1 t2 vss sky130_fd_pr__res_high_po w=5.73 l=0.92
xr3 t2 caln vss sky130_fd_pr__res_high_po w=5.73 l=0.92
xr4 caln t4 vss sky130_fd_pr__res_high_po w=5.73 l=0.92
xr5 t4 t5 vss sky130_fd_pr__res_high_po w=5.73 l=0.92
xr6 t5 t6 vss sky130_fd_pr__res_high_po w=5.73 l=0.92
xr7 t6 t7 vss sky130_fd_pr__res_high_po w=5.73 l=0.92
xr8 t7 t8 vss sky130_fd_pr__res_high_po w=5.73 l=0.92
xr9 t8 t9 vss sky130_fd_pr__res_high_po w=5.73 l=0.92
xr10 t9 t10 vss sky130_fd_pr__res_high_po w=5.73 l=0.92
xr11 t10 t11 vss sky130_fd_pr__res_high_po w=5.73 l=0.92
xr12 t11 t12 vss sky130_fd_pr__res_high_po w=5.73 l=0.92
xr13 t12 calp vss sky130_fd_pr__res_high_po w=5.73 l=0.92
xr14 calp t14 vss sky130_fd_pr__res_high_po w=5.73 l=0.92
xr15 t14 t15 vss sky130_fd_pr__res_high_po w=5.73 l=0.92
xr16 t15 vrefp vss sky130_fd_pr__res_high_po w=5.73 l=0.92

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

* wire
cw2 t2 vss 5f
cw4 t4 vss 5f
cw6 t6 vss 5f
cw8 t8 vss 10f
cw10 t10 vss 5f
cw12 t12 vss 5f
cw14 t14 vss 5f
cwcp calp vss 10f
cwcn caln vss 10f
cwdh dach vss 15f
cwdl dacl vss 15f

.ends navmdac_ladder
