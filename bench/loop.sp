navmdac amplifier loop gain by Tian's probe in the amplify configuration, every trim code

.include ../netlist/navmdac_ota.spice
.param vdd=1.8 code=15 cload=0.5p
.param bit3={floor(code/8)} bit2={floor(code/4) - 2*floor(code/8)}
.param bit1={floor(code/2) - 2*floor(code/4)} bit0={code - 2*floor(code/2)}

* supply and bias with its trim
vsupply supply 0 {vdd}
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

* the positive caps' top plate is the inverting input
xota gate_p gate_n outp outn cmc_ota cmref ibn ibp vdd 0 navmdac_ota

* bottom plates on the DAC path
* The path is taken at 300 ohm, the least that taps 15 and 1 with fast gates give, because a
* lower resistance leaves less phase lead from the input caps.
vvcm vcm 0 0.9
rdacp bottomp vcm 300
rdacn bottomn vcm 300
xcinp1 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinp2 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinp3 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinp4 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn1 topn bottomn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn2 topn bottomn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn3 topn bottomn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcinn4 topn bottomn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfbp topp outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfbn topn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
lfbp topp outp 1g
lfbn topn outn 1g
cwtopp topp 0 8f
cwtopn topn 0 8f

* differential probes, network side first
vprobep gate_n topp dc 0 ac 0
vproben gate_p topn dc 0 ac 0
iprobep 0 gate_n dc 0 ac 0
iproben 0 gate_p dc 0 ac 0

* common-mode feedback caps, both refresh caps on the outputs as in ph2
xccmp cmc outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xccmn cmc outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrp cmc outp sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcrn cmc outn sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
lcmp outp refreshp 1g
lcmn outn refreshn 1g
ecmp refreshp cmc vcm cmref 1
ecmn refreshn cmc vcm cmref 1
vprobec cmc_ota cmc dc 0 ac 0
iprobec 0 cmc_ota dc 0 ac 0

* next stage and wiring
cloadp outp 0 {cload}
cloadn outn 0 {cload}
cwoutp outp 0 30f
cwoutn outn 0 30f

* The amplify configuration also settles with the inputs near ground, so the search starts at 0.9 V.
.nodeset v(outp)=0.9 v(outn)=0.9 v(topp)=0.9 v(topn)=0.9 v(gate_p)=0.9 v(gate_n)=0.9

.control
set num_threads=1
let worst_dm = 1000
let worst_cm = 1000
let worst_gain = 1000
let fastest = 0
let code_now = 0

* scalars live in the const plot, so they survive the analyses below
let cm_error = 0
let dm_error = 0
let op_good = 1
let pm_dm = 0
let pm_cm = 0
let dc_gain = 0
let unity = 0
let unity_mhz = 0
let share = 0
let margin = 0
let k = 0
while code_now < 16
  alterparam code = $&code_now
  reset
  op
  let cm_error = abs((v(outp) + v(outn))/2 - 0.9)
  let dm_error = abs(v(outp) - v(outn))
  let op_good = 1
  if cm_error > 0.1
    let op_good = 0
  end
  if dm_error > 0.05
    let op_good = 0
  end

  * differential loop
  alter vprobep ac = 1
  alter vproben ac = -1
  ac dec 20 1k 10g
  let vratio = -(v(topp) - v(topn))/(v(gate_n) - v(gate_p))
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
  let pm_dm = -999
  let unity = 0
  let mag = db(loop_gain)
  let phase = cph(loop_gain)*180/pi
  let phase = phase - 360*floor((phase[0] + 180)/360)
  let dc_gain = mag[0]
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

  * common-mode loop
  alter vprobec ac = 1
  ac dec 20 1k 10g
  let vratio = -v(cmc)/v(cmc_ota)
  set voltage_plot = $curplot
  alter vprobec ac = 0
  alter iprobec ac = 1
  ac dec 20 1k 10g
  let iratio = i(vprobec)/(1 - i(vprobec))
  let vratio = {$voltage_plot}.vratio
  let loop_gain = (iratio*vratio - 1)/(iratio + vratio + 2)
  alter iprobec ac = 0
  let mag = db(loop_gain)
  let phase = cph(loop_gain)*180/pi
  let phase = phase - 360*floor((phase[0] + 180)/360)
  let k = 0
  let pm_cm = 1000
  while k < length(mag) - 1
    if mag[k] >= 0
      if mag[k+1] < 0
        let share = mag[k]/(mag[k] - mag[k+1])
        let margin = 180 + phase[k] + share*(phase[k+1] - phase[k])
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
  echo "code $&code_now: margin $&pm_dm deg, common mode $&pm_cm deg, loop gain $&dc_gain dB, unity $&unity_mhz MHz"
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
