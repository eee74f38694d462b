navmdac core loop gain in the amplify state by Tian's probe at the sense pins, every trim code, DAC levels from sources (drawn core alone)

.param vdd=1.8 vrefp=1.3 vrefn=0.5 cload=0.5p

* supply and bias with its trim
vsupply supply 0 {vdd}
rsupply supply vdd 1
vtrim3 trim3_in 0 0
vtrim2 trim2_in 0 0
vtrim1 trim1_in 0 0
vtrim0 trim0_in 0 0
xbuf3 trim3_in 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf2 trim2_in 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf1 trim1_in 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf0 trim0_in 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbias trim3 trim2 trim1 trim0 ibn ibp icomp vdd 0 navmdac_bias
xicomp icomp icomp 0 0 sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
cwibn ibn 0 8f
cwibp ibp 0 8f

* core held in p2 with the straight crossing
xcore vcm vcm dach dacl vcm vcm vcm voutp voutn sensep sensen 0 vdd 0 vdd vdd 0 vdd 0
+ 0 vdd 0 vdd vdd 0 0 vdd ibn ibp vdd 0 navmdac_core

* DAC levels, taps 15 and 1
* The ladder is not drawn yet, and a configuration of drawn blocks refuses a row on a block without a
* layout, so this deck keeps the construction that the drawn core was signed off with: DAC levels from
* sources through 300 ohm, the least that taps 15 and 1 with fast gates give, because a lower
* resistance leaves less phase lead from the input caps. The models configuration's loop bench takes
* them from the ladder (loop.sp), with the closed common-mode construction of the psrr bench.
vvcm vcm 0 0.9
vdach dach_level 0 {vrefn + 15*(vrefp - vrefn)/16}
vdacl dacl_level 0 {vrefn + (vrefp - vrefn)/16}
rdach dach_level dach 300
rdacl dacl_level dacl 300

* floating plates
* The inductors hold the floating plates at DC and are open from 1 kHz up. A floating plate carries
* no DC current, so the control block moves the levels until none flows. The refresh caps' inner
* plates follow the amplifier's cmref as p1 leaves them, plus the same shift as their outer plates.
* Plates held at the p1 levels would take the amplifier's offset current (17 uA in one mismatch
* sample), and the supply would modulate that current into the output.
vtopp top_p_level 0 0.9
vtopn top_n_level 0 0.9
vrefresho refresh_out_level 0 0.9
vshift shift_level 0 0
bcmref cmref_level 0 v = v(xcore.cmref) + v(shift_level)
ltopp xcore.topp top_p_level 1g
ltopn xcore.topn top_n_level 1g
lrefreshop xcore.refreshop refresh_out_level 1g
lrefreshon xcore.refreshon refresh_out_level 1g
lrefreshcp xcore.refreshcp cmref_level 1g
lrefreshcn xcore.refreshcn cmref_level 1g

* probes, network side first
vprobep sensep voutp dc 0 ac 0
vproben sensen voutn dc 0 ac 0
iprobep 0 sensep dc 0 ac 0
iproben 0 sensen dc 0 ac 0

* next stage and wiring
cloadp voutp 0 {cload}
cloadn voutn 0 {cload}
cwoutp voutp 0 30f
cwoutn voutn 0 30f

.option klu
.control
set num_threads=1
let worst_dm = 1000
let worst_cm = 1000
let worst_gain = 1000
let fastest = 0
let code_now = 0

* scalars live in the const plot, so they survive the analyses below
let first = 1
let supply_level = 0
let code_value = 0
let trim3_level = 0
let trim2_level = 0
let trim1_level = 0
let trim0_level = 0
let offset = 0
let shift = 0
let step = 0
let top_p = 0
let top_n = 0
let refresh_out = 0
let idm = 0
let icm = 0
let idm0 = 0
let icm0 = 0
let idm_last = 0
let leak = 0
let best_leak = 0
let best_offset = 0
let best_shift = 0
let slope = 0
let icm_last = 0
let offset_last = 0
let shift_last = 0
let gdm = 0
let gcm = 0
let cm_error = 0
let dm_error = 0
let op_good = 1
let pm_dm = 0
let pm_cm = 0
let dc_gain = 0
let cm_gain = 0
let unity = 0
let cm_unity = 0
let cm_unity_mhz = 0
let offset_mv = 0
let shift_mv = 0
let unity_mhz = 0
let share = 0
let margin = 0
let k = 0
let supply_level = @vsupply[dc]
while code_now < 16
  let code_value = code_now

  let trim3_level = floor(code_value/8)*supply_level
  let trim2_level = (floor(code_value/4) - 2*floor(code_value/8))*supply_level
  let trim1_level = (floor(code_value/2) - 2*floor(code_value/4))*supply_level
  let trim0_level = (code_value - 2*floor(code_value/2))*supply_level

  * The trim bits go straight onto their sources, so the circuit needs no reload.
  alter vtrim3 dc = $&trim3_level
  alter vtrim2 dc = $&trim2_level
  alter vtrim1 dc = $&trim1_level
  alter vtrim0 dc = $&trim0_level

  * null the DC currents into the inductors, the differential one by the top plates' offset and
  * the common one by shifting both plates of the refresh caps
  * The first code finds the slopes by probing. Every later code starts from the levels and slopes
  * of the code before, which are close, so it skips the probes.
  let step = 3
  let offset_last = offset
  let shift_last = shift
  if first > 0
    let offset = 0
    let shift = 0
    let step = 0
  end
  let first = 0
  let best_leak = 1
  while step < 14
    let top_p = 0.9 + offset/2
    let top_n = 0.9 - offset/2
    let refresh_out = 0.9 + shift

    alter vtopp dc = $&top_p
    alter vtopn dc = $&top_n
    alter vrefresho dc = $&refresh_out
    alter vshift dc = $&shift
    destroy all
    op
    let idm = i(lrefreshop) - i(lrefreshon)
    let icm = i(lrefreshop) + i(lrefreshon)
    let leak = abs(idm) + abs(icm)
    if leak < best_leak
      let best_leak = leak
      let best_offset = offset
      let best_shift = shift
    end
    if step = 0
      let idm0 = idm
      let icm0 = icm
      let offset = 0.001
    end
    if step = 1
      let gdm = (idm - idm0)/0.001
      let offset = 0
      let shift = 0.001
    end
    if step = 2
      let gcm = (icm - icm0)/0.001
      let offset_last = 0
      let shift_last = 0.001
      let idm_last = idm
      let icm_last = icm
      let offset = -idm0/gdm
      let shift = -icm0/gcm
    end

    * Secant slopes from here on, since the common-mode current bends with the shift and can turn
    * steep close to its zero. A slope of the wrong sign is not taken.
    if step > 2
      if abs(offset - offset_last) > 1e-7
        let slope = (idm - idm_last)/(offset - offset_last)
        if slope/gdm > 0
          let gdm = slope
        end
      end
      if abs(shift - shift_last) > 1e-6
        let slope = (icm - icm_last)/(shift - shift_last)
        if slope/gcm > 0
          let gcm = slope
        end
      end
      let offset_last = offset
      let shift_last = shift
      let idm_last = idm
      let icm_last = icm
      let offset = offset - idm/gdm
      let shift = shift - icm/gcm
    end
    let step = step + 1
    if step > 3
      if leak < 1e-9
        let step = 14
      end
    end
  end

  * back to the best point where the search ended elsewhere
  if leak > best_leak
    let offset = best_offset
    let shift = best_shift
    let top_p = 0.9 + offset/2
    let top_n = 0.9 - offset/2
    let refresh_out = 0.9 + shift

    alter vtopp dc = $&top_p
    alter vtopn dc = $&top_n
    alter vrefresho dc = $&refresh_out
    alter vshift dc = $&shift
    destroy all
    op
    let idm = i(lrefreshop) - i(lrefreshon)
    let icm = i(lrefreshop) + i(lrefreshon)
  end

  * a failed operating point leaves these and voids the code
  let cm_error = 1
  let dm_error = 1
  let cm_error = abs((v(voutp) + v(voutn))/2 - 0.9)
  let dm_error = abs(v(voutp) - v(voutn))
  let op_good = 1
  if cm_error > 0.1
    let op_good = 0
  end
  if dm_error > 0.05
    let op_good = 0
  end
  if abs(offset) > 0.05
    let op_good = 0
  end
  if abs(idm) > 2e-8
    let op_good = 0
  end

  * One mismatch sample at slow_cold folds in its common-mode current about 50 nA from zero at
  * code 15, so the common-mode guard is wider than the differential one. The ripple that
  * reaches the differential output rides on the differential current.
  if abs(icm) > 2e-7
    let op_good = 0
  end

  * differential loop
  alter vprobep ac = 1
  alter vproben ac = -1
  ac dec 20 1k 10g
  let vratio = -(v(voutp) - v(voutn))/(v(sensep) - v(sensen))
  set voltage_plot = $curplot
  alter vprobep ac = 0
  alter vproben ac = 0
  alter iprobep ac = 1
  alter iproben ac = -1
  ac dec 20 1k 10g
  let idiff = i(vprobep) - i(vproben)
  let iratio = idiff/(2 - idiff)
  let vratio = {$voltage_plot}.vratio
  let loop_gain = (iratio*vratio - 1)/(iratio + vratio + 2)
  alter iprobep ac = 0
  alter iproben ac = 0
  let mag = db(loop_gain)
  let phase = cph(loop_gain)*180/pi
  let phase = phase - 360*floor((phase[0] + 180)/360)
  let dc_gain = mag[0]
  let unity = 0
  let k = 0
  let pm_dm = 1000
  while k < length(mag) - 1
    if mag[k] >= 0
      if mag[k+1] < 0
        let share = mag[k]/(mag[k] - mag[k+1])
        let margin = 180 + phase[k] + share*(phase[k+1] - phase[k])
        let unity = real(frequency[k]) + share*real(frequency[k+1] - frequency[k])
        if margin < pm_dm
          let pm_dm = margin
        end
      end
    end
    let k = k + 1
  end
  if pm_dm > 999
    let pm_dm = -999
  end

  * the datasheet's Bode plot
  if code_value = 15
    wrdata loop_trim15.txt mag phase
  end

  * common-mode loop
  alter vprobep ac = 1
  alter vproben ac = 1
  ac dec 20 1k 10g
  let vratio = -(v(voutp) + v(voutn))/(v(sensep) + v(sensen))
  set voltage_plot = $curplot
  alter vprobep ac = 0
  alter vproben ac = 0
  alter iprobep ac = 1
  alter iproben ac = 1
  ac dec 20 1k 10g
  let isum = i(vprobep) + i(vproben)
  let iratio = isum/(2 - isum)
  let vratio = {$voltage_plot}.vratio
  let loop_gain = (iratio*vratio - 1)/(iratio + vratio + 2)
  alter iprobep ac = 0
  alter iproben ac = 0
  let mag = db(loop_gain)
  let phase = cph(loop_gain)*180/pi
  let phase = phase - 360*floor((phase[0] + 180)/360)
  let cm_gain = mag[0]
  let cm_unity = 0
  let k = 0
  let pm_cm = 1000
  while k < length(mag) - 1
    if mag[k] >= 0
      if mag[k+1] < 0
        let share = mag[k]/(mag[k] - mag[k+1])
        let margin = 180 + phase[k] + share*(phase[k+1] - phase[k])
        let cm_unity = real(frequency[k]) + share*real(frequency[k+1] - frequency[k])
        if margin < pm_cm
          let pm_cm = margin
        end
      end
    end
    let k = k + 1
  end
  if pm_cm > 999
    let pm_cm = -999
  end

  * a wrong operating point voids the code
  if op_good < 1
    let pm_dm = -999
    let pm_cm = -999
  end
  let unity_mhz = unity/1e6
  let cm_unity_mhz = cm_unity/1e6
  let offset_mv = offset*1000
  let shift_mv = shift*1000
  echo "code $&code_now: top plates $&offset_mv mV apart, refresh caps shifted $&shift_mv mV"
  echo "code $&code_now: margin $&pm_dm deg, loop gain $&dc_gain dB, unity $&unity_mhz MHz"
  echo "code $&code_now: common mode $&pm_cm deg, loop gain $&cm_gain dB, unity $&cm_unity_mhz MHz"
  if pm_dm < worst_dm
    let worst_dm = pm_dm
  end
  if pm_cm < worst_cm
    let worst_cm = pm_cm
  end
  if dc_gain < worst_gain
    let worst_gain = dc_gain
  end
  if unity > fastest
    let fastest = unity
  end
  let code_now = code_now + 1
end

let phase_margin_deg = worst_dm
let cm_phase_margin_deg = worst_cm
let loop_gain_db = worst_gain
let unity_gain_mhz = fastest/1e6
print phase_margin_deg cm_phase_margin_deg loop_gain_db unity_gain_mhz
.endc
.end
