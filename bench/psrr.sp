navmdac core differential supply rejection in the amplify state at 1 MHz, trim codes 0, 7 and 15

.param vdd=1.8 vrefp=1.3 vrefn=0.5 cload=1.1p

* supply and bias with its trim
vsupply supply 0 dc {vdd} ac 1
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
xcore vcm vcm dach dacl vcm vcm vcm voutp voutn voutp voutn 0 vdd 0 vdd vdd 0 vdd 0
+ 0 vdd 0 vdd vdd 0 0 vdd ibn ibp vdd 0 navmdac_core

* DAC levels, taps 15 and 1
vvcm vcm 0 0.9
vdach dach_level 0 {vrefn + 15*(vrefp - vrefn)/16}
vdacl dacl_level 0 {vrefn + (vrefp - vrefn)/16}
rdach dach_level dach 300
rdacl dacl_level dacl 300

* floating plates
* The inductors hold the floating plates at DC and are open from 1 kHz up. A floating plate carries
* no DC current, so the control block moves the levels until none flows. The refresh caps' inner
* plates follow the amplifier's cmref as p1 leaves them, plus the same shift as their outer plates. Plates held at the p1
* levels would take the amplifier's offset current (17 uA in one mismatch sample), and the supply
* would modulate that current into the output.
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

* next stage and wiring
cloadp voutp 0 {cload}
cloadn voutn 0 {cload}
cwoutp voutp 0 30f
cwoutn voutn 0 30f

.control
set num_threads=1
let worst = 1000
let first = 1
let supply_level = 0
let code_value = 0
let trim_bit = 0
let trim_level = 0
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
let icm_last = 0
let offset_last = 0
let shift_last = 0
let gdm = 0
let gcm = 0
let cm_error = 0
let dm_error = 0
let op_good = 1
let rejection = 0
let offset_mv = 0
* The rejection moves by under 0.1 dB over the sixteen codes (extracted core, tt, mismatch
* sample 1), so the ends and the middle stand for all of them.
let supply_level = @vsupply[dc]
foreach code_now 0 7 15
  let code_value = $code_now

  * The trim bits go straight onto their sources, so the circuit needs no reload.
  let trim_bit = floor(code_value/8)
  let trim_level = trim_bit*supply_level
  alter vtrim3 dc = $&trim_level
  let trim_bit = floor(code_value/4) - 2*floor(code_value/8)
  let trim_level = trim_bit*supply_level
  alter vtrim2 dc = $&trim_level
  let trim_bit = floor(code_value/2) - 2*floor(code_value/4)
  let trim_level = trim_bit*supply_level
  alter vtrim1 dc = $&trim_level
  let trim_bit = code_value - 2*floor(code_value/2)
  let trim_level = trim_bit*supply_level
  alter vtrim0 dc = $&trim_level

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
  while step < 10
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

    * secant slopes from here on, since a large common-mode shift bends the current
    if step > 2
      if abs(offset - offset_last) > 1e-5
        let gdm = (idm - idm_last)/(offset - offset_last)
      end
      if abs(shift - shift_last) > 1e-5
        let gcm = (icm - icm_last)/(shift - shift_last)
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
      if abs(idm) + abs(icm) < 1e-9
        let step = 10
      end
    end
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
  if abs(idm) + abs(icm) > 2e-8
    let op_good = 0
  end

  let rejection = -999
  ac lin 1 1meg 1meg
  let rejection = db(mag(v(vdd))/mag(v(voutp) - v(voutn)))

  * a wrong operating point voids the code
  if op_good < 1
    let rejection = -999
  end
  let offset_mv = offset*1000
  echo "code $code_now: rejection $&rejection dB, top plates $&offset_mv mV apart"
  if rejection < worst
    let worst = rejection
  end
end

let rejection_db = worst
print rejection_db
.endc
.end
