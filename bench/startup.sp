navmdac start-up of the bias and the amplifier core from a supply ramp, trim 0
.include harness.inc
.include logic_sink.inc

.param ramp=1u stop=6u

* supply ramps from zero in 1 us, shared with the logic
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply shared 1
xlogic shared 0 navmdac_logic_sink
vprobe_bias shared vdd_bias 0
vprobe_core shared vdd 0

* references and input: code 4 with Vin = Vdac = +0.1 V, so the residue is zero
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 20
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 20
vinp_source source_p 0 {(vrefp + vrefn) / 2 + 0.05}
vinn_source source_n 0 {(vrefp + vrefn) / 2 - 0.05}
rinp source_p vinp 200
rinn source_n vinn 200

* The clock generator sits on the same supply, so the phases pass kit buffers on the ramping rail.
xphases p1_gen p1e_gen p2_gen p2e_gen strobe_gen sample sample_b top top_b navmdac_phases level={vdd}
xbp1 p1_gen 0 0 shared shared p1 sky130_fd_sc_hd__buf_2
xbp1e p1e_gen 0 0 shared shared p1e sky130_fd_sc_hd__buf_2
xbp2 p2_gen 0 0 shared shared p2 sky130_fd_sc_hd__buf_2
xbp2e p2e_gen 0 0 shared shared p2e sky130_fd_sc_hd__buf_2

* trim 0 and calibration low, as held during reset
xtrim3 0 0 0 shared shared trim3 sky130_fd_sc_hd__buf_2
xtrim2 0 0 0 shared shared trim2 sky130_fd_sc_hd__buf_2
xtrim1 0 0 0 shared shared trim1 sky130_fd_sc_hd__buf_2
xtrim0 0 0 0 shared shared trim0 sky130_fd_sc_hd__buf_2
xcal 0 0 0 shared shared cal sky130_fd_sc_hd__buf_2

xclk p1 p1e p2 p2e 0 cal ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b track_in track_in_b track_cal track_cal_b
+ strobe cal_buf cal_buf_b vdd 0 navmdac_clkbuf
.include clock_wires.inc
xbias trim3 trim2 trim1 trim0 ibn ibp icomp vdd_bias 0 navmdac_bias

* Code 4 closes sel1 and the straight crossing for the whole of ph2, as the decode does.
xladder vrefp vrefn t2 t4 t6 t8 t10 t12 t14 calp caln ph2 ph2_b 0 vdd 0 vdd 0 vdd dach dacl vdd 0
+ navmdac_ladder
.include ladder_wires.inc
xcore vinp vinn dach dacl calp caln t8 voutp voutn voutp voutn ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b
+ track_in track_in_b track_cal track_cal_b ph2 ph2_b 0 vdd ibn ibp vdd 0 navmdac_core

* gate load of the seven comparator tails
xtails vdd icomp 0 0 sky130_fd_pr__nfet_01v8 w=56 l=1 ad=16.24 as=16.24 pd=112.58 ps=112.58
cw_icomp icomp 0 5f
cw_ibn ibn 0 8f
cw_ibp ibp 0 8f

* next stage samples in our p2
vnext_cm next_cm 0 {(vrefp + vrefn) / 2}
xnext voutp voutn next_cm sample sample_b top top_b shared 0 navmdac_next_stage

* Trapezoidal: against a run at reltol 1e-4 and 0.2 ns steps (slow_cold, -40 C) it put the final
* common mode 98 uV off where gear was 243 uV off, with the same settling time, for a fifth less CPU.
* ngspice's own sparse solver, not KLU: once the rail was up at 85 C, KLU took about 15 Newton
* iterations a time point (3.4 at -40 C) and 15 to 21 minutes a run; its first factorisation here is
* of the unpowered operating point. The sparse solver takes 3.4 at both ends and about 3 minutes a run,
* with the same settling time and the bias current within 0.2 nA at tt (design notes, CI time).
.option method=trap
.tran 0.1n {stop} 0 1n

.control
set num_threads=1
save v(voutp) v(voutn) v(t8) i(vprobe_bias)
run
linearize v(voutp) v(voutn) v(t8) i(vprobe_bias)

* one sample per cycle at the end of ph2, where the common-mode loop and the residue matter
let cycles = floor(6e-6/100e-9)
let cm = vector(cycles)
let residue = vector(cycles)
let current = vector(cycles)
let step = time[1] - time[0]
let k = 0
while k < cycles
  let index = floor((k*100e-9 + 96e-9)/step)
  let cm[k] = (v(voutp)[index] + v(voutn)[index])/2 - v(t8)[index]
  let residue[k] = v(voutp)[index] - v(voutn)[index]
  let current[k] = i(vprobe_bias)[index]
  let k = k + 1
end

* settled once every later cycle stays within 5 mV common mode, 1.6 mV residue and 1% current
let last = cycles - 1
let bias_ua = current[last]*1e6
let settled = 0
let k = last
let inside = 1
while k >= 0
  if abs(cm[k] - cm[last]) > 5e-3
    let inside = 0
  end
  if abs(residue[k] - residue[last]) > 1.6e-3
    let inside = 0
  end
  if abs(current[k] - current[last]) > 0.01*abs(current[last])
    let inside = 0
  end
  if inside > 0
    let settled = k
  end
  let k = k - 1
end
let settle_us = (settled*100e-9 + 96e-9)/1e-6

* A dead bias, a common mode off its reference or a residue off zero never counts as settled.
let cm_final_mv = cm[last]*1000
let residue_final_mv = residue[last]*1000
if bias_ua < 1
  let settle_us = 999
end
if abs(cm_final_mv) > 100
  let settle_us = 999
end
if abs(residue_final_mv) > 20
  let settle_us = 999
end
if settled >= last - 1
  let settle_us = 999
end
print settle_us bias_ua cm_final_mv residue_final_mv
.endc
.end
