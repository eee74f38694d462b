navmdac core loop gain in the amplify state by Tian's probe at the sense pins, every trim code
.include amplify.inc
.include dac_ladder.inc

.param vdd=1.8 vrefp=1.3 vrefn=0.5 cload=0.5p

.option klu
.control
set num_threads=1
let worst_dm = 1000
let worst_cm = 1000
let worst_gain = 1000
let fastest = 0
let code_now = 0

* scalars live in the const plot, so they survive the analyses below
let code_value = 0
let target = 0
let offset = 0
let pm_dm = 0
let pm_cm = 0
let dc_gain = 0
let cm_gain = 0
let unity = 0
let cm_unity = 0
let cm_unity_mhz = 0
let offset_mv = 0
let cm_mv = 0
let unity_mhz = 0
let share = 0
let margin = 0
let k = 0
while code_now < 16
  let code_value = code_now

  * outputs at rest
  .include amplify_point.inc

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
  let cm_mv = cm_offset*1000
  echo "code $&code_now: top plates $&offset_mv mV apart, common mode $&cm_mv mV"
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
