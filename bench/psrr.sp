navmdac core differential supply rejection in the amplify state at 1 MHz, every trim code

.param vdd=1.8 vrefp=1.3 vrefn=0.5 code=15 cload=1.1p
.param bit3={floor(code/8)} bit2={floor(code/4) - 2*floor(code/8)}
.param bit1={floor(code/2) - 2*floor(code/4)} bit0={code - 2*floor(code/2)}

* supply and bias with its trim
vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 1
vtrim3 trim3_in 0 {bit3*vdd}
vtrim2 trim2_in 0 {bit2*vdd}
vtrim1 trim1_in 0 {bit1*vdd}
vtrim0 trim0_in 0 {bit0*vdd}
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
* no DC current, so the control block moves the levels until none flows. Plates held at the p1
* levels would take the amplifier's offset current (17 uA in one mismatch sample), and the supply
* would modulate that current into the output.
vtopp top_p_level 0 0.9
vtopn top_n_level 0 0.9
vrefresho refresh_out_level 0 0.9
vcmref cmref_level 0 0.5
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
let code_now = 0
let cmref_now = 0
let offset = 0
let shift = 0
let step = 0
let top_p = 0
let top_n = 0
let refresh_out = 0
let refresh_cmc = 0
let idm = 0
let icm = 0
let idm0 = 0
let icm0 = 0
let gdm = 0
let gcm = 0
let cm_error = 0
let dm_error = 0
let op_good = 1
let rejection = 0
let offset_mv = 0
while code_now < 16
  alterparam code = $&code_now
  reset
  op
  let cmref_now = v(xcore.cmref)

  * null the DC currents into the inductors, the differential one by the top plates' offset and
  * the common one by shifting both plates of the refresh caps
  let offset = 0
  let shift = 0
  let step = 0
  while step < 10
    let top_p = 0.9 + offset/2
    let top_n = 0.9 - offset/2
    let refresh_out = 0.9 + shift
    let refresh_cmc = cmref_now + shift
    alter vtopp dc = $&top_p
    alter vtopn dc = $&top_n
    alter vrefresho dc = $&refresh_out
    alter vcmref dc = $&refresh_cmc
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
      let offset = -idm0/gdm
      let shift = -icm0/gcm
    end
    if step > 2
      if step < 9
        let offset = offset - idm/gdm
        let shift = shift - icm/gcm
      end
    end
    let step = step + 1
  end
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

  ac lin 1 1meg 1meg
  let rejection = db(mag(v(vdd))/mag(v(voutp) - v(voutn)))

  * a wrong operating point voids the code
  if op_good < 1
    let rejection = -999
  end
  let offset_mv = offset*1000
  echo "code $&code_now: rejection $&rejection dB, top plates $&offset_mv mV apart"
  if rejection < worst
    let worst = rejection
  end
  let code_now = code_now + 1
end

let rejection_db = worst
print rejection_db
.endc
.end
