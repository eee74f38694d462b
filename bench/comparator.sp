navmdac top comparator threshold on the full ladder, found by bisection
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

* clocks
vp1 p1_source 0 pulse(0 {vdd} 0 0.3n 0.3n 46.7n 100n)
vp1b p1b_source 0 pulse({vdd} 0 0 0.3n 0.3n 46.7n 100n)
vp1e p1e_source 0 pulse(0 {vdd} 0 0.3n 0.3n 45.7n 100n)
vp1eb p1eb_source 0 pulse({vdd} 0 0 0.3n 0.3n 45.7n 100n)
vp2 p2_source 0 pulse(0 {vdd} 50n 0.3n 0.3n 46.7n 100n)
vp2b p2b_source 0 pulse({vdd} 0 50n 0.3n 0.3n 46.7n 100n)
vp2e p2e_source 0 pulse(0 {vdd} 50n 0.3n 0.3n 45.7n 100n)
vp2eb p2eb_source 0 pulse({vdd} 0 50n 0.3n 0.3n 45.7n 100n)
rp1 p1_source ph1 100
rp1b p1b_source ph1_b 100
rp1e p1e_source ph1e 100
rp1eb p1eb_source ph1e_b 100
rp2 p2_source ph2 100
rp2b p2b_source ph2_b 100
rp2e p2e_source ph2e 100
rp2eb p2eb_source ph2e_b 100

* comparator bias
iicomp vdd icomp 10u
xicomp icomp icomp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
cdach dach 0 0.8p
cdacl dacl 0 0.8p
xcomp inp inn t14 t2 inp inn 0 vdd ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b 0 icomp outp outn vdd 0
+ navmdac_comp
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
let found_below = 0
let found_above = 0

* search from below, then from above
* Loop state lives in the const plot, since every tran opens a plot of its own.
let side = -1
repeat 2
  let low = centre - 0.128
  let high = centre + 0.128
  let presetvalue = centre + side * 0.2
  alter vpreset dc = presetvalue
  repeat 8
    let middle = (low + high) / 2
    alter vtrial dc = middle
    * At a 0.5 ns maximum step (0.2 ns before) a run took a third less CPU time, and the threshold of tt
    * sample 1 moved by 1 mV, the search's resolution (design notes, CI time).
    tran 0.2n 195n 0 0.5n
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
    else
      let low = middle
    end
  end
  if side < 0
    let found_below = (low + high) / 2
  else
    let found_above = (low + high) / 2
  end
  let side = 1
end

let ideal = ideal_sum / trials
let error = 1000 * abs(found_below - ideal)
if 1000 * abs(found_above - ideal) > error
  let error = 1000 * abs(found_above - ideal)
end
echo "thresholds: from below $&found_below V, from above $&found_above V, ideal $&ideal V"
if undecided > 0
  echo "error: $&undecided trials left the latch undecided, no threshold figure"
else
  echo "threshold_error_mv = $&error"
end
.endc

.end
