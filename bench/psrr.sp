navmdac differential supply rejection of the amplify configuration at 1 MHz, every trim code

.include ../netlist/navmdac_ota.spice
.param vdd=1.8 code=15 cload=1.1p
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

* the positive caps' top plate is the inverting input
xota topn topp outp outn cmc cmref ibn ibp vdd 0 navmdac_ota

* bottom plates on the DAC path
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

* common-mode feedback caps, both refresh caps on the outputs as in ph2
xccmp cmc outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xccmn cmc outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrp cmc outp sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcrn cmc outn sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
lcmp outp refreshp 1g
lcmn outn refreshn 1g
ecmp refreshp cmc vcm cmref 1
ecmn refreshn cmc vcm cmref 1

* next stage and wiring
cloadp outp 0 {cload}
cloadn outn 0 {cload}
cwoutp outp 0 30f
cwoutn outn 0 30f

.nodeset v(outp)=0.9 v(outn)=0.9 v(topp)=0.9 v(topn)=0.9

.control
set num_threads=1
let worst = 1000
let code_now = 0
let rejection = 0
let op_good = 1
while code_now < 16
  alterparam code = $&code_now
  reset
  op
  let op_good = 1
  if abs((v(outp) + v(outn))/2 - 0.9) > 0.1
    let op_good = 0
  end
  ac lin 1 1meg 1meg
  let rejection = db(mag(v(vdd))/mag(v(outp) - v(outn)))
  * a wrong operating point voids the code
  if op_good < 1
    let rejection = -999
  end
  echo "code $&code_now: rejection $&rejection dB"
  if rejection < worst
    let worst = rejection
  end
  let code_now = code_now + 1
end

let rejection_db = worst
print rejection_db
.endc
.end
