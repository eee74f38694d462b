* navmdac MDAC core: amplifier, capacitor network, switches and SC common-mode feedback

.subckt navmdac_core vinp vinn dach dacl calp caln vcm voutp voutn sensep sensen ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b
+ track_in track_in_b track_cal track_cal_b xs xs_b xc xc_b ibn ibp vdd vss

* amplifier: the positive caps' top plate drives the inverting input
* The feedback network (feedback and CMFB caps) hangs on sensep and sensen, which the stage ties to the
* outputs. Both loops then pass through the core's pins, where the loop bench breaks them.
xota topn topp voutp voutn cmc cmref ibn ibp vdd vss navmdac_ota

* input caps, 4 x 200 fF per side, top plate on c0
xcinp1 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinp2 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinp3 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinp4 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn1 topn bottomn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn2 topn bottomn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn3 topn bottomn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn4 topn bottomn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* feedback caps
xcfbp topp sensep sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfbn topn sensen sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* input sampling, ph1 and not cal
* switch, about 450 ohm at slow_cold
xntinp vinp track_in bottomp vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xptinp vinp track_in_b bottomp vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58
xntinn vinn track_in bottomn vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xptinn vinn track_in_b bottomn vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58

* calibration input, ph1 and cal
* switch, taps 13 and 3 only
xncalp calp track_cal bottomp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcalp calp track_cal_b bottomp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncaln caln track_cal bottomn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcaln caln track_cal_b bottomn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* crossing switches, gated by p2 in the decode
* switch, at most 250 ohm at slow_cold over 0.55 to 1.25 V
xnxsp dach xs bottomp vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpxsp dach xs_b bottomp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6
xnxsn dacl xs bottomn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpxsn dacl xs_b bottomn vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6
xnxcp dach xc bottomn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpxcp dach xc_b bottomn vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6
xnxcn dacl xc bottomp vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpxcn dacl xc_b bottomp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6

* top plates to vcm, opened first on ph1e
* At vcm both halves sit 0.9 V from their bodies, so at slow_cold they barely conduct. A 2/4 um pair
* left the top plates up to 0.6 mV off vcm at the end of ph1, a memory of the last residue worth
* 2 to 4 mV at the output. The injected charge is the same on both sides and for every input.
* switch, 4x the first cut
xntopp topp ph1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xptopp topp ph1e_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntopn topn ph1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xptopn topn ph1e_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output reset on ph1, which also clears the feedback caps
* The outputs are shorted to each other, not to vcm. A reset to vcm let the amplifier's output stage
* pull the ladder's midpoint down by up to 0.13 V in ph1 at slow_cold, which moved the top plates'
* common mode. The common-mode loop sets the outputs in ph1 as in ph2.
* switch, about 1 kohm at slow_cold
xnrst voutp ph1 voutn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xprst voutp ph1_b voutn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* common-mode sense caps, 50 fF
xccmp cmc sensep sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xccmn cmc sensen sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* refresh caps, 25 fF: (vcm, cmref) in ph1, (output, cmc) in ph2
xcrp refreshcp refreshop sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcrn refreshcn refreshon sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
* switch, CMFB
xnrop1 refreshop ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprop1 refreshop ph1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrcp1 refreshcp ph1 cmref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprcp1 refreshcp ph1_b cmref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrop2 refreshop ph2 sensep vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprop2 refreshop ph2_b sensep vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrcp2 refreshcp ph2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprcp2 refreshcp ph2_b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnron1 refreshon ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpron1 refreshon ph1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrcn1 refreshcn ph1 cmref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprcn1 refreshcn ph1_b cmref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnron2 refreshon ph2 sensen vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpron2 refreshon ph2_b sensen vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrcn2 refreshcn ph2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprcn2 refreshcn ph2_b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends navmdac_core
