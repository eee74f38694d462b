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
* The inductors hold the floating plates at DC and are open from 1 kHz up, and a floating plate
* carries no DC current. In p2 the refresh caps sit between the outputs and cmc and hold the charge
* that p1 leaves on them, vcm - cmref, so their inner plates follow the output common mode less that
* charge. That closes the common-mode loop at DC as the refresh does over many cycles, and the
* outputs are free. The top plates are held at two levels, and the control block moves their
* difference until the outputs are equal, which cancels the amplifier's offset. Plates held at the p1
* levels would take the amplifier's offset current (17 uA in one mismatch sample), and the supply
* would modulate that current into the output.
vtopp top_p_level 0 0.9
vtopn top_n_level 0 0.9
bcmref cmref_level 0 v = (v(voutp) + v(voutn))/2 - v(vcm) + v(xcore.cmref)
ltopp xcore.topp top_p_level 1g
ltopn xcore.topn top_n_level 1g
lrefreshcp xcore.refreshcp cmref_level 1g
lrefreshcn xcore.refreshcn cmref_level 1g

* next stage and wiring
cloadp voutp 0 {cload}
cloadn voutn 0 {cload}
cwoutp voutp 0 30f
cwoutn voutn 0 30f

* Tighter than the default 1e-3, so that the operating points of the search are smooth in the
* offset at the microvolt scale of the amplifier's open-loop gain.
.option klu reltol=1e-4
.control
set num_threads=1
let worst = 1000
let supply_level = 0
let code_value = 0
let trim3_level = 0
let trim2_level = 0
let trim1_level = 0
let trim0_level = 0
let offset = 0
let top_p = 0
let top_n = 0
let low = 0
let high = 0
let dm_low = 0
let dm_high = 0
let next = 0
let dm_next = 0
let step = 0
let phase = 0
let best_offset = 0
let best_dm = 0
let idm = 0
let icm = 0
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

  * The output difference against the top plates' offset is a saturating curve a few hundred
  * microvolts wide, so a slope taken outside it is flat. The search brackets the offset where the
  * outputs are equal and closes in by false position, halving the value at an end that stays
  * (Illinois). A code starts from a bracket of 0.3 mV around the code before, whose offset moved by
  * 0.1 mV at most between codes in ten tt samples, and from 50 mV either side where that holds no
  * sign change.
  let step = 0
  let phase = 0
  let low = offset - 0.0003
  let high = offset + 0.0003
  let best_dm = 1
  while step < 26
    if phase = 0
      if step = 0
        let next = low
      end
      if step = 1
        let next = high
      end
      if step = 2
        let next = -0.05
      end
      if step = 3
        let next = 0.05
      end
    else
      let next = high - dm_high*(high - low)/(dm_high - dm_low)
    end

    let top_p = 0.9 + next/2
    let top_n = 0.9 - next/2
    alter vtopp dc = $&top_p
    alter vtopn dc = $&top_n
    destroy all
    op
    let dm_next = v(voutp) - v(voutn)
    if abs(dm_next) < best_dm
      let best_dm = abs(dm_next)
      let best_offset = next
    end

    if phase = 0
      if step = 0
        let dm_low = dm_next
      end
      if step = 1
        let dm_high = dm_next
      end
      if step = 2
        let low = next
        let dm_low = dm_next
      end
      if step = 3
        let high = next
        let dm_high = dm_next
      end
      if step = 1
        if dm_low*dm_high < 0
          let phase = 1
        end
      end
      if step = 3
        if dm_low*dm_high < 0
          let phase = 1
        else
          let step = 26
        end
      end
    else
      if dm_next*dm_high < 0
        let low = high
        let dm_low = dm_high
      else
        let dm_low = dm_low/2
      end
      let high = next
      let dm_high = dm_next
      * Done when the outputs are within 5 mV, a tenth of the guard below, or when the bracket has
      * closed on a jump between two operating points (below). In ten tt samples the rejection moved
      * by 0.03 dB at most against a search to 10 uV.
      if abs(dm_next) < 0.005
        let step = 26
      end
      if abs(high - low) < 1e-8
        let step = 26
      end
    end
    let step = step + 1
  end

  * the search ends at its best point, where its last operating point mostly is already
  let offset = best_offset
  if best_offset <> next
    let top_p = 0.9 + offset/2
    let top_n = 0.9 - offset/2
    alter vtopp dc = $&top_p
    alter vtopn dc = $&top_n
    destroy all
    op
  end
  let idm = i(ltopp) - i(ltopn)
  let icm = i(lrefreshcp) + i(lrefreshcn)

  * a failed operating point leaves these and voids the code
  let cm_error = 1
  let dm_error = 1
  let cm_error = abs((v(voutp) + v(voutn))/2 - 0.9)
  let dm_error = abs(v(voutp) - v(voutn))
  let op_good = 1
  * The common-mode loop is closed here, so the output common mode is the circuit's own: 109 mV low
  * at code 0 in one slow_cold sample, where the rejection was 56.0 dB. The guard voids a railed
  * loop, hundreds of millivolts off.
  if cm_error > 0.15
    let op_good = 0
  end
  * Near balance some samples have two operating points a few millivolts apart in the output
  * difference (one tt sample: -2.8 and +3.7 mV at the same offset to 0.1 nV), so the guard takes
  * the outputs within 50 mV of each other, a point inside the amplifier's linear range.
  if dm_error > 0.05
    let op_good = 0
  end
  if abs(offset) > 0.05
    let op_good = 0
  end
  * no DC current into a floating plate
  if abs(idm) > 2e-8
    let op_good = 0
  end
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
