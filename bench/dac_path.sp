navmdac DAC path step: ladder tap through select and crossing gates into the 4C bottom plates

* supply and references
vsupply vdd 0 {vdd}
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 20
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 20
vvcm vcm 0 {(vrefp + vrefn) / 2}

* The widest step: plates precharged to the opposite reference, then code 7 (taps 15 and 1).
vsel sel 0 pulse(0 {vdd} 2n 0.3n 0.3n 40n 100n)
vsel_b sel_b 0 pulse({vdd} 0 2n 0.3n 0.3n 40n 100n)
vpre pre 0 pwl(0 {vdd} 1n {vdd} 1.3n 0)
vpre_b pre_b 0 pwl(0 0 1n 0 1.3n {vdd})
xladder vrefp vrefn t2 t4 t6 t8 t10 t12 t14 calp caln 0 vdd 0 vdd 0 vdd sel sel_b dach dacl vdd 0
+ navmdac_ladder
.include ladder_wires.inc

* crossing gates of the core, straight and closed
xnxsp dach vdd bottomp 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpxsp dach 0 bottomp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6
xnxsn dacl vdd bottomn 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpxsn dacl 0 bottomn vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6

* open crossing gates and input gates hanging on the plates
xnxcp dach 0 bottomn 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpxcp dach vdd bottomn vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6
xnxcn dacl 0 bottomp 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpxcn dacl vdd bottomp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6
xntinp vrefn pre bottomp 0 sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xptinp vrefn pre_b bottomp vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58
xntinn vrefp pre bottomn 0 sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xptinn vrefp pre_b bottomn vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58

* 4C per side, top plates at the virtual ground
xcinp1 vcm bottomp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinp2 vcm bottomp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinp3 vcm bottomp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinp4 vcm bottomp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn1 vcm bottomn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn2 vcm bottomn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn3 vcm bottomn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn4 vcm bottomn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
cwbottomp bottomp 0 10f
cwbottomn bottomn 0 10f
cwdach dach 0 8f
cwdacl dacl 0 8f

.tran 5p 40n 0 20p

.option klu
.control
set num_threads=1
save v(bottomp) v(bottomn) v(dach) v(dacl)
run
let error_p = v(bottomp) - v(bottomp)[length(v(bottomp)) - 1]
let error_n = v(bottomn)[length(v(bottomn)) - 1] - v(bottomn)
let step_p = abs(error_p[0])
let step_n = abs(error_n[0])

* tail time constant, from 1/e to 1/e^3 of the step; settling to 1 mV after the select's mid edge
meas tran p_e1 when error_p = -0.2759 rise=1
meas tran p_e3 when error_p = -0.03735 rise=1
meas tran p_1mv when error_p = -1m cross=last
meas tran n_e1 when error_n = -0.2759 rise=1
meas tran n_e3 when error_n = -0.03735 rise=1
meas tran n_1mv when error_n = -1m cross=last
let tau_p_ns = (p_e3 - p_e1)/2*1e9
let tau_n_ns = (n_e3 - n_e1)/2*1e9
let settle_p_ns = (p_1mv - 2.15e-9)*1e9
let settle_n_ns = (n_1mv - 2.15e-9)*1e9
let tau_ns = tau_p_ns
if tau_n_ns > tau_ns
  let tau_ns = tau_n_ns
end
let settle_1mv_ns = settle_p_ns
if settle_n_ns > settle_1mv_ns
  let settle_1mv_ns = settle_n_ns
end
print step_p step_n tau_p_ns tau_n_ns tau_ns settle_1mv_ns
.endc
.end
