navmdac short stage: 4 conversions at trim 15, each after a full-scale step
.include ../netlist/navmdac_stage.spice
.include ../netlist/navmdac_flash.spice
.include harness.inc
.include logic_sink.inc
.include stage_short_input.inc

* shared supply, logic sink, probe at the stage's own pin
vsupply supply 0 {vdd}
rsupply supply shared 1
xlogic shared 0 navmdac_logic_sink
vprobe shared vdd 0

* references and input
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 20
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 20
rinp source_p vinp 200
rinn source_n vinn 200

* phases
xphases p1 p1e p2 p2e cal_strobe sample sample_b top top_b navmdac_phases level={vdd}

* fixed trim 15, calibration off, through kit buffers
xtrim3 shared 0 0 shared shared trim3 sky130_fd_sc_hd__buf_2
xtrim2 shared 0 0 shared shared trim2 sky130_fd_sc_hd__buf_2
xtrim1 shared 0 0 shared shared trim1 sky130_fd_sc_hd__buf_2
xtrim0 shared 0 0 shared shared trim0 sky130_fd_sc_hd__buf_2
xcal 0 0 0 shared shared cal sky130_fd_sc_hd__buf_2
xcal_test 0 0 0 shared shared cal_test sky130_fd_sc_hd__buf_2

xstage vinp vinn voutp voutn vrefp vrefn p1 p1e p2 p2e cal_strobe cal cal_test trim3 trim2 trim1 trim0 cmp_cal d2 d1 d0 vdd 0
+ navmdac_stage

* next stage samples in our p2 and opens its top plates on our p2e
vnext_cm next_cm 0 {(vrefp + vrefn) / 2}
xnext voutp voutn next_cm sample sample_b top top_b shared 0 navmdac_next_stage

* logic loads on the code and calibration outputs
cd2 d2 0 5f
cd1 d1 0 5f
cd0 d0 0 5f
ccmp cmp_cal 0 5f

* The common-mode loop's caps start as the settled loop leaves them: the sense and refresh caps hold the
* ladder midpoint less cmref. From a cold start the loop closes by 1/3 a cycle and needs about 15 cycles.
* The operating point gives both voltages, and the transient starts again from them.
.param cmfb_start=0.7 output_start=0.9
.ic v(xstage.xcore.cmc)={cmfb_start} v(xstage.xcore.refreshcp)={cmfb_start} v(xstage.xcore.refreshcn)={cmfb_start}
+ v(xstage.xcore.refreshop)={output_start} v(xstage.xcore.refreshon)={output_start}
+ v(voutp)={output_start} v(voutn)={output_start}

.option method=trap klu
.tran 0.1n {stage_short_stop} 0 1n

.control
set num_threads=1
op
let cmfb = v(xstage.xcore.cmref)
let middle = v(xstage.t8)
alterparam cmfb_start = $&cmfb
alterparam output_start = $&middle
reset
save v(vinp) v(vinn) v(voutp) v(voutn) v(d2) v(d1) v(d0) v(vrefp) v(vrefn) v(vdd)
run
write stage_short.raw v(vinp) v(vinn) v(voutp) v(voutn) v(d2) v(d1) v(d0) v(vrefp) v(vrefn) v(vdd)
.endc
