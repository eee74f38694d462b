navmdac top comparator threshold on the full ladder, found by bisection
.include harness.inc
.include logic_sink.inc

.param vdd=1.8 vrefp=1.3 vrefn=0.5

* supply with the shared logic's sink
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
xlogic vdd 0 navmdac_logic_sink

* references
vrefp_source vrefp_source 0 {vrefp}
vrefn_source vrefn_source 0 {vrefn}
rrefp vrefp_source vrefp 20
rrefn vrefn_source vrefn 20

* phases, strobe and cal through the kit's buffers and the stage's clock buffers, calibration low
xphases p1_gen p1e_gen p2_gen p2e_gen strobe_gen sample sample_b top top_b navmdac_phases level={vdd}
xbp1 p1_gen 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
xbp1e p1e_gen 0 0 vdd vdd p1e sky130_fd_sc_hd__buf_2
xbp2 p2_gen 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
xbp2e p2e_gen 0 0 vdd vdd p2e sky130_fd_sc_hd__buf_2
xbstrobe strobe_gen 0 0 vdd vdd cal_strobe sky130_fd_sc_hd__buf_2
xcal 0 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xclk p1 p1e p2 p2e cal_strobe cal ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b track_in track_in_b track_cal track_cal_b
+ strobe cal_buf cal_buf_b vdd 0 navmdac_clkbuf
.include clock_wires.inc

* gate loads of the phases in the stage
* The core, the decode and the other six comparators hang on each phase line, so each line carries
* their switch gates as one kit device, to give the buffers the stage's edges and skew.
xload_ph1 0 ph1 0 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xload_ph1_b vdd ph1_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
xload_ph1e 0 ph1e 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_ph1e_b vdd ph1e_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xload_ph1e_bn 0 ph1e_b 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xload_ph1e_bp vdd ph1e_b vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xload_ph2 0 ph2 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_ph2n 0 ph2 0 0 sky130_fd_pr__nfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58
xload_ph2p vdd ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xload_ph2_b vdd ph2_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xload_ph2_bn 0 ph2_b 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xload_ph2_bp vdd ph2_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload_ph2e 0 ph2e 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_ph2e_b vdd ph2e_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* comparator bias at trim 0, and the amplifier's bias diodes
xtrim3 0 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xtrim2 0 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xtrim1 0 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xtrim0 0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbias trim3 trim2 trim1 trim0 ibn ibp icomp vdd 0 navmdac_bias
xdiode_ibn ibn ibn 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xdiode_ibp ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
cw_ibn ibn 0 8f
cw_ibp ibp 0 8f

* gate load of the other six comparators' tails, and the icomp wire in the stage and the flash
xtails vdd icomp 0 0 sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
cw_icomp icomp 0 10f

* input
* The first cycle holds a preset difference on the far side of the threshold, the second the trial
* value, so each search meets the threshold from one side only.
vpreset preset 0 0
vtrial trial 0 0.6
binp inp_source 0 v=0.9+0.5*(v(preset)+(v(trial)-v(preset))*min(max((time-97.5n)/1n,0),1))
binn inn_source 0 v=0.9-0.5*(v(preset)+(v(trial)-v(preset))*min(max((time-97.5n)/1n,0),1))
rinp inp_source inp 200
rinn inn_source inn 200

* ladder with its selects open, and the top comparator
xladder vrefp vrefn t2 t4 t6 t8 t10 t12 t14 calp caln 0 vdd 0 vdd 0 vdd 0 vdd dach dacl vdd 0 navmdac_ladder
.include ladder_wires.inc
cdach dach 0 0.8p
cdacl dacl 0 0.8p
xcomp inp inn t14 t2 inp inn cal_buf cal_buf_b ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b strobe icomp outp outn
+ vdd 0 navmdac_comp
* decode input and its wire
coutp outp 0 6f
coutn outn 0 6f

.option klu
.control
set num_threads=1
save v(outp) v(outn) v(t14) v(t2)

* window centre
op
set result = $curplot
setplot const
let centre = {$result}.v(t14) - {$result}.v(t2)
destroy $result
let ideal_sum = 0
let trials = 0
let undecided = 0
let outside = 0
let found_below = 0
let found_above = 0

* search from below, then from above about the first threshold, each to 1 mV
* The first search takes 64 mV about the centre and the second 4 mV about the first threshold: in
* all 90 samples of a CI run the two met within the 1 mV step, so two trials confirm the second. A
* search whose decisions all go one way repeats over 256 mV, since the threshold may lie outside.
* Loop state lives in the const plot, since every tran opens a plot of its own.
let side = -1
let guess = centre
let half_width = 0.032
let steps = 6
let searching = 1
while searching > 0
  let low = guess - half_width
  let high = guess + half_width
  let went_high = 0
  let went_low = 0
  let presetvalue = centre + side * 0.2
  alter vpreset dc = presetvalue
  let step = 0
  while step < steps
    let middle = (low + high) / 2
    alter vtrial dc = middle
    * The latch decides as ph1e falls near 146 ns and holds until the next ph1e, so the run stops at 155 ns.
    tran 0.2n 155n 0 1n
    meas tran tap_high find v(t14) at=95n
    meas tran tap_low find v(t2) at=95n
    set result = $curplot
    setplot const
    let last = length({$result}.time) - 1
    let outp_end = {$result}.v(outp)[last]
    let outn_end = {$result}.v(outn)[last]
    let ideal_sum = ideal_sum + {$result}.tap_high - {$result}.tap_low
    destroy $result
    if abs(outp_end - outn_end) < 0.5 * (outp_end + outn_end)
      let undecided = undecided + 1
    end
    let trials = trials + 1
    if outp_end > outn_end
      let high = middle
      let went_high = went_high + 1
    else
      let low = middle
      let went_low = went_low + 1
    end
    let step = step + 1
  end

  * one-sided decisions: the threshold may lie outside the window
  let searching = 0
  if went_high * went_low < 0.5
    if half_width < 0.1
      let guess = centre
      let half_width = 0.128
      let steps = 8
      let searching = 1
    else
      let outside = 1
    end
  else
    if side < 0
      let found_below = (low + high) / 2
      let side = 1
      let guess = found_below
      let half_width = 0.002
      let steps = 2
      let searching = 1
    else
      let found_above = (low + high) / 2
    end
  end
end

let ideal = ideal_sum / trials
let error = 1000 * abs(found_below - ideal)
if 1000 * abs(found_above - ideal) > error
  let error = 1000 * abs(found_above - ideal)
end
echo "thresholds: from below $&found_below V, from above $&found_above V, ideal $&ideal V, $&trials trials"
if undecided > 0
  echo "error: $&undecided trials left the latch undecided, no threshold figure"
else
  if outside > 0
    echo "error: the threshold lies more than 128 mV from the window centre, no threshold figure"
  else
    echo "threshold_error_mv = $&error"
  end
end
.endc

.end
