* Bench parts shared by the stage and calibration benches

* next stage input network, of the benches other than calibration
* A load model of a navmdac stage in its p1 (our p2), not a block of ours, so its common mode and its
* comparators' preamplifier level come from ideal sources. Its switches are the core's and the
* comparators' own devices. The 4C plates float through our p1, where a real stage puts them on its
* DAC level. It is lighter than a second navmdac_stage (design notes), so the calibration bench loads
* the stage with a second stage instead.
.subckt navmdac_next_stage inp inn vcm sample sample_b top top_b vdd vss

* 4C bottom plates, track_in switches of the core
xsnp inp sample bottom_p vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xspp inp sample_b bottom_p vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58
xsnn inn sample bottom_n vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xspn inn sample_b bottom_n vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58
xcp1 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcp2 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcp3 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcp4 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcn1 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcn2 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcn3 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcn4 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* feedback caps to the outputs, which the next stage holds at its common mode in its p1
xcfp top_p vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfn top_n vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* top plates to the ladder midpoint, 500 ohm, through the core's top switches
rmidpoint vcm midpoint 500
xtnp top_p top midpoint vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtpp top_p top_b midpoint vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtnn top_n top midpoint vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtpn top_n top_b midpoint vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* seven comparators lumped: input plate on the signal in our p2 and on its taps (mean vcm) in our p1
xksp inp sample compare_p vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xksp2 inp sample_b compare_p vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xkrp vcm sample_b compare_p vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xkrp2 vcm sample compare_p vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xksn inn sample compare_n vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xksn2 inn sample_b compare_n vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xkrn vcm sample_b compare_n vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xkrn2 vcm sample compare_n vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xccp ctop_p compare_p sky130_fd_pr__cap_mim_m3_1 w=11.68 l=11.68
xccn ctop_n compare_n sky130_fd_pr__cap_mim_m3_1 w=11.68 l=11.68

* top plates: auto-zeroed on the preamplifier drains in our p1, floating onto their gates in our p2
vpreamp preamp vss {vdd - 0.5}
xazp ctop_p top_b preamp vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xazp2 ctop_p top preamp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xazn ctop_n top_b preamp vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xazn2 ctop_n top preamp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
* seven preamplifier gates, about 80 fF
xgp ctop_p vss sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xgn ctop_n vss sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3

cw_p inp vss 30f
cw_n inn vss 30f
.ends navmdac_next_stage

* bench phases, 0.3 ns edges through 100 ohm, and the next stage's own phases
.subckt navmdac_phases p1 p1e p2 p2e cal_strobe sample sample_b top top_b
+ params: level=1.8 period=100n phase=47n strobe_at=64.99n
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
