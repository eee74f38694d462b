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

* next stage and wiring
cloadp voutp 0 {cload}
cloadn voutn 0 {cload}
cwoutp voutp 0 30f
cwoutn voutn 0 30f

* Tighter than the default 1e-3, because the search must resolve nA in the refresh caps' inductors
* against tens of uA in the amplifier. At 1e-3, neighbouring operating points of one mismatch
* sample at slow_cold differed by up to 2 uA there.
.option klu reltol=1e-4
.control
set num_threads=1
let worst = 1000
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
let rejection = 0
let offset_mv = 0
* The worst of codes 0, 7 and 15 came within 0.11 dB of the worst of all sixteen in each of ten
* mismatch samples (extracted core, tt), so the ends and the middle stand for the rest.
let supply_level = @vsupply[dc]
foreach code_now 0 7 15
  let code_value = $code_now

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
