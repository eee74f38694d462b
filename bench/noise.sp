navmdac core noise in the amplify state, an estimate from .noise: ngspice has no periodic noise analysis and its devices are silent in transient
.include amplify.inc
.include dac_ladder.inc

.param vdd=1.8 vrefp=1.3 vrefn=0.5 cload=1.1p

* kit capacitance of a MIM unit, for the sampling noise of the input caps
vmim_area mim_area 0 {sw_cap_mim_ca}
vmim_growth mim_growth 0 {sw_cap_mim_dw}

* KLU breaks .noise, so this deck keeps the default solver.
.option reltol=1e-4
.control
set num_threads=1
let code_value = 0
let target = 0
let offset = 0
let cm_mv = 0
let offset_mv = 0

* Codes 1 and 8 are the codes that calibration kept before the amplifier's resizing. Benches share
* no results, so both run at every corner and the worse one counts.
foreach code_now 1 8
  let code_value = $code_now
  .include amplify_search.inc
  let cm_mv = cm_offset*1000
  let offset_mv = offset*1000
  echo "code $code_now: top plates $&offset_mv mV apart, common mode $&cm_mv mV"
  print v(mim_area) > noise_code{$code_now}.txt
  print v(mim_growth) >> noise_code{$code_now}.txt
  print op_good >> noise_code{$code_now}.txt

  * From 1 kHz, where the floating plates' inductors are open, to well past the closed loop's
  * 100 MHz or so. No credit is taken for the top plates' reset, which would cancel flicker noise
  * below the clock rate.
  noise v(voutp, voutn) vsupply dec 20 1k 10g 1000
  setplot noise2
  print all >> noise_code{$code_now}.txt
end
.endc
.end
