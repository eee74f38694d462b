* Bench parts shared by the stage and calibration benches

* next stage input network: 4C and seven comparator caps per side
.subckt navmdac_next_stage inp inn vcm sample sample_b top top_b vdd vss
xtp inp bottom_p sample sample_b vdd vss navmdac_bench_gate
xtn inn bottom_n sample sample_b vdd vss navmdac_bench_gate
xrp bottom_p vcm sample_b sample vdd vss navmdac_bench_gate
xrn bottom_n vcm sample_b sample vdd vss navmdac_bench_gate
xcp1 bottom_p top_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcp2 bottom_p top_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcp3 bottom_p top_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcp4 bottom_p top_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcn1 bottom_n top_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcn2 bottom_n top_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcn3 bottom_n top_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcn4 bottom_n top_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xsp top_p vcm top top_b vdd vss navmdac_bench_gate
xsn top_n vcm top top_b vdd vss navmdac_bench_gate
* seven comparators, 40 fF each, lumped per side
xkp inp compare_p sample sample_b vdd vss navmdac_bench_gate
xkn inn compare_n sample sample_b vdd vss navmdac_bench_gate
xcc1 compare_p ctop_p sky130_fd_pr__cap_mim_m3_1 w=11.68 l=11.68
xcc2 compare_n ctop_n sky130_fd_pr__cap_mim_m3_1 w=11.68 l=11.68
xcs1 ctop_p vcm top top_b vdd vss navmdac_bench_gate
xcs2 ctop_n vcm top top_b vdd vss navmdac_bench_gate
cw_p inp vss 30f
cw_n inn vss 30f
.ends navmdac_next_stage

* transmission gate of the next stage
.subckt navmdac_bench_gate a b on on_b vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp a on_b b vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends navmdac_bench_gate

* bench phases, 0.3 ns edges through 100 ohm, and the next stage's own phases
.subckt navmdac_phases p1 p1e p2 p2e cal_strobe sample sample_b top top_b
+ params: level=1.8 period=100n phase=47n strobe_at=60n
vp1 p1_source 0 pulse(0 {level} 0 0.3n 0.3n {phase - 0.3n} {period})
vp1e p1e_source 0 pulse(0 {level} 0 0.3n 0.3n {phase - 1.3n} {period})
vp2 p2_source 0 pulse(0 {level} {period / 2} 0.3n 0.3n {phase - 0.3n} {period})
vp2e p2e_source 0 pulse(0 {level} {period / 2} 0.3n 0.3n {phase - 1.3n} {period})
vstrobe strobe_source 0 pulse(0 {level} {strobe_at} 0.3n 0.3n {period + 4.7n - strobe_at} {period})
rp1 p1_source p1 100
rp1e p1e_source p1e 100
rp2 p2_source p2 100
rp2e p2e_source p2e 100
rstrobe strobe_source cal_strobe 100
vsample sample 0 pulse(0 {level} {period / 2} 0.3n 0.3n {phase - 0.3n} {period})
vsample_b sample_b 0 pulse({level} 0 {period / 2} 0.3n 0.3n {phase - 0.3n} {period})
vtop top 0 pulse(0 {level} {period / 2} 0.3n 0.3n {phase - 1.3n} {period})
vtop_b top_b 0 pulse({level} 0 {period / 2} 0.3n 0.3n {phase - 1.3n} {period})
.ends navmdac_phases
