Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the plan, and again in a second pass that worked cases through the sequences. Every finding below was fixed in the design or is still listed in ``signoff/pending``. No limit was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run that covers it
   * - D1
     - The calibration strobe came only 7 ns after the DAC switches closed, so a pass needed tau < 5.05 ns while the amplifier was sized for 7 ns. At slow_cold tau grows about 1.2 times and every code fails.
     - high
     - In calibration the decode forces its select and crossing within 1 ns of p2. Drawn and extracted, at slow_cold, the crossing and select switch 0.64 and 0.66 ns after the p2 pin and their complements by 0.72 ns (a scratch deck of the stage in calibration, design notes, not committed). The DAC path has tau <= 1 ns, so the step starts by p2 + 2 ns. The strobe comes at p2 + 14.99 ns, where a code whose step just reaches the tap, settling with one pole from p2 + 2.5 ns, is left 6.4 mV short of the 0.8 V step at p2e falling. The top comparator aims at 20 mV worst offset.
     - calibration bench at every corner (calibration_found, residue_error); the run with +-60 mV forced at the top comparator's input at slow_cold and fast_hot, in the design notes
   * - D2
     - A first pass at code 15 was raised by one and wrapped to 0, leaving a third of the current and 7 to 27 mV of residue error while the flag stayed low.
     - high
     - The kept code saturates at 15.
     - directed logic test (first pass at code 15 keeps 15 with the flag low)
   * - D3
     - The crossing followed the middle comparator during calibration. With the input at the negative end the residue headed for 3.2 V, code 0 passed and trim 1 was kept.
     - medium
     - xs = p2 and (code >= 4 or cal), xc = p2 and code <= 3 and not cal, so the forced code sets the crossing too.
     - calibration bench, which holds the stage input at the negative full scale during the search
   * - D4
     - Each non-dominant pole was put at 2.2 times the loop bandwidth, which gives 65 degrees for one pole only. The amplifier has three such poles in series.
     - medium
     - The summed lag of all non-dominant poles is budgeted at 25 degrees or less at code 15, 0.5 pF and fast_hot.
     - loop bench (phase_margin, every trim code, 0.5 and 2 pF, every corner)
   * - D5
     - Power was read at the bench's supply, which also feeds the 1 mA sink standing for the shared logic.
     - medium
     - power_mw is the current through a 0 V probe between the shared node and the stage's vdd pin, times VDD, plus the power drawn from vrefp and vrefn.
     - power row (calibration bench)
   * - D6
     - The CPU estimate left out the comparator sweep, about 525 CPU minutes by ramps.
     - medium
     - The comparator threshold is found by bisection in one run. Calibration, residue and power share one bench.
     - CI wall time, recorded in the design notes at every landing
   * - D7
     - The DAC path (4 kohm ladder taps and 0.5 to 1 kohm gates) gave about 2 ns into 0.8 pF, a second pole in the settling.
     - medium
     - The ladder is 2 kohm, the select and crossing gates are at most 250 ohm each at slow_cold, and the DAC path keeps tau <= 1 ns.
     - block run of the DAC path step at slow_cold, in the design notes; residue_error
   * - D8
     - At 20 MS/s the window is 18 ns and needs tau <= 3.0 ns, while a strobe at p2 + 10 ns keeps a code with tau near 5 ns.
     - low
     - The strobe scales with the window, p2 + 7.81 ns at 20 MS/s.
     - residue_20msps (stretch)
   * - D9
     - The switched-capacitor CMFB converges as (2/3)^n per cycle, about 15 cycles to 1 mV, not a few.
     - low
     - Accepted. It fits the 5 us start-up row.
     - startup bench

Second review
-------------

The second pass worked cases through the sequences. Each case was then run on the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run that covers it
   * - R1
     - The calibrated residue was to be measured at region centres, where Vin = Vdac and the ideal residue is zero, after the outputs had been reset to VCM. Any time constant passes there, and eight residues on one side lose a common settling error to the offset removal.
     - high
     - The calibration bench converts both edges of every code's region, 90 mV inside each threshold, so the residues lie near +0.36 V and -0.36 V on every code. Each conversion follows a full-scale conversion from the other end of the range, and one offset is removed over all sixteen.
     - calibration bench (residue_error, residue_error_cross); pytest case that every code reaches both signs
   * - R2
     - With all four stages calibrating at once, each stage samples its own taps 13 and 3, so the previous amplifier loses its 0.8 pF load and keeps too low a code.
     - high
     - Stages calibrate one at a time, with the next stage clocked in normal conversion and its cal low. This is a rule of use in the README's timing table, since the pipeline is not part of this IP. Every bench loads the stage with a next stage in normal mode.
     - calibration bench, whose load is the next stage's input network in normal conversion
   * - R3
     - rst_n may be released as soon as VDD is valid, while the bias and common mode need up to 5 us. The search then tests codes on an amplifier that is not yet working and can keep a wrong code.
     - high
     - rst_n stays low for at least 5 us after VDD is valid, with the clocks running and trim 0 (README, timing table). The logic needs no change.
     - startup bench (settle time, trim 0); one calibration run from a supply ramp with this hold, in the design notes
   * - R4
     - The decode outputs went idle when p2 fell, 3 ns before the p1 rise on which the correction logic would sample them, so a right residue would meet code 0.
     - high
     - The decode latches d2..d0 while p2 is high and holds them until the next p2 rise. The stage and calibration benches read the code 2 ns after the next p1 rise.
     - stage bench (function_typical); pytest case that a code gone at p2 falling reads as 0

Changes since the reviews
-------------------------

Three changes to the plan came out of runs, and each was worked through the same way.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run that covers it
   * - C1
     - The settle cycle repeated the test cycle's full-scale step, so the next stage's caps entered the test holding +0.76 V and carried the residue most of the way. Code 0 passed at every corner with either sign of forced offset, and code 1 missed the residue row at slow_cold.
     - high
     - The logic gains a ``test`` output (stage port ``cal_test``), high in the test cycle only. In the settle cycle the decode forces code 6, whose level equals the sampled taps, so the test starts from mid-scale. Reviewed against the strobe timing, which assumes exactly that start.
     - D1 runs in the design notes; directed logic test (test high in test cycles only); calibration bench
   * - C2
     - The output reset to VCM let the output stage pull the ladder midpoint 0.13 V low in p1 at slow_cold.
     - high
     - The outputs are reset to each other. The common-mode loop holds them in p1. The feedback caps then keep a common-mode charge only.
     - stage bench at every corner (function)
   * - C3
     - Extracted, the heavy phase lines delayed the crossing to 1.84 ns after p2, and a slow comparator preamplifier raised the calibration flag at slow_cold.
     - high
     - Drivers sized for the drawn lines, preamplifier at twice the current.
     - calibration mismatch rows

Review of the first build
-------------------------

The first build converted at typical and missed at slow_cold. A review of its runs worked the misses back to their causes. Each fix was then run on the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run that covers it
   * - B1
     - At slow_cold the residue crept for 40 ns after a full-scale conversion from the other end (12.85 mV on the stage bench at trim 15), while tt settled with one time constant. The loop bench's small-signal figures did not show it.
     - high
     - The top-plate switches to VCM sit 0.9 V from their bodies and barely conduct at slow_cold, so the top plates ended p1 up to 0.6 mV off VCM, depending on the last residue. They are four times wider. Part of the creep came from the bench's load network (B6).
     - stage bench at every corner (function), calibration bench (residue_error, residue_error_cross); trace runs in the design notes
   * - B2
     - CI took 3420 s on 8 cores. The calibration bench simulated a fixed 42-cycle search and its 32 conversions in one run, and the planted fault reran the 46-cycle stage bench.
     - high
     - The search run stops one cycle after done rises. The conversions of the calibration and stage benches run as fixed-code runs of up to eleven conversions side by side, each started with the common-mode loop settled and one lead cycle. The planted fault has a short bench of its own. The benches simulate the bias from its schematic, the transient stage benches take a 1 ns maximum step and the comparator 0.5 ns. .ci/run prints its wall and CPU time.
     - CI wall and CPU time, printed by .ci/run and kept in the design notes
   * - B3
     - Supply rejection at 1 MHz, worst of ten mismatch samples, was 26.2 to 31.8 dB against 40 dB.
     - high
     - The ripple was converted by the amplifier's input offset, through an offset current that only the bench carried: it pinned the floating top plates at 0.9 V, where a real floating plate takes no DC current. The bench now leaves no DC current in a floating plate: the refresh caps' inner plates follow the output common mode less the charge that p1 leaves on them, and the top plates' offset is searched until the outputs are equal (design notes). No circuit change was needed, and no limit moved. On the drawn core the summing nodes first had unequal neighbours in the routing channel, which cost about 27 dB with mismatch off. The channel is now stacked by kind with vss shields around every quiet pair.
     - psrr bench on the extracted core (supply_rejection, ten samples, every corner); the per-device sensitivity run and the coupling table in the design notes
   * - B4
     - The common-mode loop's phase margin was printed but held by no row.
     - medium
     - A row of the project's own, cm_phase_margin, at least 55 degrees at every corner, every code and both loads.
     - loop bench (cm_phase_margin)
   * - B5
     - The loop and psrr benches built the amplify configuration from the amplifier alone with their own capacitors, so a drawn core would never be judged by them.
     - medium
     - Both benches instantiate navmdac_core in its amplify state. The feedback network hangs on the core's sensep and sensen pins, which the stage ties to the outputs, so both loops are broken at the core's pins by Tian's probe.
     - loop bench (phase_margin, cm_phase_margin), psrr bench (supply_rejection)
   * - B6
     - The bench's next-stage network was heavier than a real next stage at slow_cold (11.55 mV against 3.87 mV on the same conversions). Its top-plate and comparator switches were normal-threshold gates that hardly conduct at VCM, and its comparator caps came into our p2 holding our last residue with their top plates grounded.
     - high
     - The network copies what a real stage shows in its p1: the core's input and top-plate switches, the feedback caps, and lumped comparators whose input plates sit on their taps in our p1 and whose top plates float onto the preamplifier gates in our p2.
     - a run outside CI with a second navmdac_stage as the load at tt and slow_cold, in conversion at trim 15 on the schematic, before the comparator's preamplifier pair was doubled (design notes). The network is lighter than a second stage now, so the calibration bench loads the stage with one (R12).
   * - B7
     - Over five mismatch samples at fast_hot the calibration bench missed the residue row at 6.69 to 11.06 mV with code 1 kept, while the same bench without mismatch gave 1.21 mV. The errors followed the code, not the residue: the DAC levels were off.
     - high
     - The ladder's segments were single short res_high_po strips, whose head resistance carries a 1.3 % mismatch a segment. Each segment is now four long strips in parallel, 0.21 % a segment at the same 2 kohm.
     - the ladder bench (own row ladder_dac_error, outside CI) and the calibration bench over five samples at slow_cold and fast_hot, both in the design notes

Changes from the model, logic and flow build
--------------------------------------------

Building the model, its bench, the logic bench and the flow changed the plan in three places. Each was worked through on the runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run that covers it
   * - M1
     - The plan compared model and stage at trim 8 over points on the nominal 0.8 V span. Trim 8 is the code kept at slow_cold only, and at fast_hot the 20 ohm reference sources shrink the span by 2 %, so two points lie 1.2 mV from a threshold, where the transistor flash and the model's ideal comparators pick neighbouring codes and the residues differ by 0.8 V.
     - medium
     - The bench compares at the code that the calibration RTL keeps against the model, over points placed on the span that the ladder sees. The nominal points stay as a listed miss outside CI. The model's core runs are loaded by the benches' network, so its search keeps lower codes than the transistor calibration with its second stage (``signoff/pending``).
     - model bench (model_agreement) at every corner; ``make model-nominal``; design notes
   * - M2
     - The plan ran the logic bench in Verilator, which has two-state values and cannot show an output left unknown by reset.
     - low
     - Both the logic bench and the reset test run in Icarus.
     - logic bench (logic_bench, logic_reset)
   * - M3
     - A model that showed the forced code on d2..d0 during calibration would disagree with the decode, which shows 5 whenever cal is high.
     - low
     - The model drives 5 on d2..d0 while cal is high, as the decode does.
     - read against the decode's netlist; no bench reads d2..d0 during calibration

Review of the signed-off stage
------------------------------

With both configurations signed off, a review of the netlists, benches, layout script and waveforms found that the proof was narrower than what the stage is for. Each finding below names the run that shows it fixed, or says plainly that it is still open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run that covers it
   * - R1
     - Every judged residue was within ±0.36 V, while a comparator error at the redundancy's edge sends the residue to ±0.76 V, where it must be just as accurate. A run by hand with ±0.1 V in series before the flash gave 1.67 to 1.89 mV there, but no row would have noticed a change that broke it.
     - high
     - A swing bench converts every code to a residue of +0.76 V and −0.76 V (codes 0 to 6 and 7 to 1), alternately, so that each judged residue follows one of the other sign. Sources in series with the flash's inputs, in a copy of the stage netlist, move the code by 150 mV and leave the amplifier's path alone. The two ends that would need an input past full scale (+0.76 V at code 7, −0.76 V at code 0) are left out. The model bench fits its gain over +0.8, −0.36, +0.36 and −0.76 V, and the whole-swing gain at tt came within 0.02 % of the ±0.36 V gain.
     - swing bench (own rows function_swing and function_swing_mismatch); model bench (model_agreement)
   * - R2
     - No residue row saw mismatch in CI, so shortening the ladder's strips again would have left CI green.
     - high
     - The ladder bench runs in CI with three fixed-seed samples at slow_cold and fast_hot, 25 ladders a sample (own row ladder_dac_error, at most 3.2 mV). With the old short strips the worst ladder of 200 gave 14 to 19 mV, so 25 are enough to catch it. The swing bench runs three mismatch samples at slow_cold and fast_hot.
     - ladder bench (ladder_dac_error); swing bench (function_swing_mismatch)
   * - R3
     - Supply rejection was judged at balanced outputs only, where the output stage has the most headroom, and its common-mode guard had been widened from 100 to 150 mV for one slow_cold sample.
     - medium
     - The psrr bench judges the outputs at 0 and at ±0.76 V at codes 0, 7 and 15, and prints the worst. The worst point is at ±0.76 V, 3 to 7 dB below the balanced point. The 109 mV sample was the circuit's own common-mode balance: at code 0, where every current is lowest, the common-mode devices ran out of range in some draws (one schematic draw in thirty sat 237 mV low). They now carry twice their replica's current in four fingers a side, and the pull-up sources twice theirs, with the pfet mirrors in two fingers of their size. Over thirty schematic draws at slow_cold the output common mode at code 0 spread 7.1 mV (sigma) instead of 43.3 mV, and on the extracted core every locked draw sat within 33 mV, so the guard is back at 100 mV. Supply rejection on the locked draws rose to 47.4, 43.1 and 45.1 dB at tt, slow_cold and fast_hot (44.1, 40.1 and 41.1 before) (design notes).
     - psrr bench (supply_rejection, with its common-mode guard at 100 mV); thirty schematic draws a variant in the design notes
   * - R4
     - The comparator bench drove the comparator's phase pins from eight ideal pulses and its bias from an ideal 10 µA, and the psrr and loop benches took vcm and the DAC levels from ideal sources, bypassing the ladder and its select gates.
     - medium
     - The comparator bench takes its phases from navmdac_phases through the kit's buffers and navmdac_clkbuf, with the stage's gate loads on each line, and its bias from navmdac_bias with the other six tails. The psrr, loop and noise benches share one amplify-state construction (``bench/amplify.inc``) with the ladder and its selects held (``bench/dac_ladder.inc``), and one offset search. The drawn core's own configuration runs the same loop bench on the drawn and extracted ladder. The next-stage network in ``bench/harness.inc`` keeps its sources and says that it is the bench's load model.
     - comparator bench (comparator_threshold), psrr bench (supply_rejection), loop bench (phase_margin, cm_phase_margin)
   * - R5
     - Matched pairs with an odd finger count were drawn side by side (ABAB), so the input quad and mbp/mbn had their centroids a finger apart.
     - medium
     - Every matched pair of the amplifier is drawn with one centroid in two or more equal fingers a side in mirrored orders (ABBA, AABBBBAA, AABBABBABBAA), each finger in the model bin of its schematic device: the five pairs of one finger a side got a second finger of their own size in the resizing of R3, and the schematic lists the input quad and the nfet mirror in the fingers that are drawn. The search of the amplify-state benches tries a 3 mV end before its 50 mV one, which keeps its operating points out of the rails and cut the source-stepping fallbacks that a first cut had met. Still open: the common-mode devices' replica sits beside their centroid, not inside it (``signoff/pending``).
     - DRC and LVS of the drawn core; the core's rows on its extraction (design notes, matched pairs)
   * - R6
     - No bench gave the stage's noise.
     - medium
     - A noise bench runs .noise on the core in its amplify state, integrates the output noise from 1 kHz to 10 GHz, refers it to the input through the gain of 4, and adds 2kT/C of the drawn input caps at the corner's cap value. It is an estimate, because ngspice has no periodic noise analysis. The poly resistors contribute 10 to 16 µV. The own row (at most 200 µV at every corner) misses at fast_hot, where the caps' sampling noise at 85 °C and the low cap corner is 119 µV and the amplifier's 168 µV. Five attempts are recorded: twice the follower current (195.8 µV, schematic) cost supply rejection, caps 1.5 times larger met the row on the redrawn core (188.9 µV) but its new mismatch draws took supply rejection under 40 dB, and the same caps on the resized amplifier of R3 lost psrr operating points. Attempt 5 puts the followers at twice the current on the resized amplifier, with the amplify-state benches finding each point in one operating point: 195.4 µV at fast_hot on the extracted core, so the row is met, with supply rejection at fast_hot 0.11 dB above its limit on the locked draws (design notes).
     - noise bench (own row noise), CI run of record
   * - R7
     - At 20 MS/s the search found no code (flag high, trim 15 after 33 cycles), and trim 15 then met the stretch row at 2.05 mV. Nothing said so.
     - medium
     - README and datasheet say it. Calibration at 20 MS/s is left for a later mode.
     - calibration bench at 20 MS/s (residue_20msps, stretch)
   * - R8
     - ``signoff/pending`` quoted an old CI time.
     - low
     - It gives the time of the run of record (design notes, CI time).
     - ``.ci/run``, which prints both times
   * - R9
     - The README had lost its results table, and the command benches wrote whole decks as Python strings with the model bench borrowing the calibration bench's module as its deck library.
     - low
     - The README opens with the design, its block diagram and a results table per corner, generated with the datasheet. The stage decks shared by the stage, swing, calibration and model benches are in one module (``navmdac/decks.py``), and the stage and swing benches in their own (``navmdac/stage.py``).
     - pytest (the README block's generator); review of the modules
   * - R10
     - The model's planted fault bias_resistor_long was caught by a stage figure only.
     - medium
     - A short bench, model_fit, fits the model's parameters from the core runs alone, and an own row, model_gain, holds the gain at trim 15 at 3.968 or more, the gain at which a 0.8 V residue reaches the specification's 6.4 mV. The fault now fails that row (3.85 at tt in a patched copy).
     - model_fit bench (model_gain); the fault bias_resistor_long
   * - R11
     - On a 2-core machine the Makefile gave each configuration one job, so one core idled once the core's configuration ended, and CI took 102 minutes of the 120 allowed.
     - high
     - Below four cores the two configurations run one after the other, each on every core. The search runs take ngspice's default truncation tolerance back, which ngspice cuts from 7 to 1 whenever a deck holds an XSPICE device, and their time points fell by 44 % with the same codes and figures. Every transient deck runs by the trapezoidal method, which stayed as close or closer to fine-step references than gear with a quarter fewer Newton iterations, and the comparator's second search takes two trials instead of four at the same 1 mV step.
     - ``.ci/run``, which prints both times: 86.9 minutes and 171.5 CPU-minutes on a fresh clone of c08bc28 under ``taskset -c 0,1``, and 70.3 minutes and 137.8 CPU-minutes for 6bc2569 once no more simulations than cores ran at once (21.9 minutes and 150.2 CPU-minutes on 8 cores). The run of record, 67c5128, took 33.7 minutes and 192.0 CPU-minutes on 8 cores, over the aims, because the drawn core's loop bench slowed with the amplify state in one operating point (``signoff/pending``, ci_time)
   * - R12
     - With a second stage as the load the test failed at trim 15 at tt and slow_cold, so the flag rose though trim 15 settled.
     - high
     - Second stage as the bench's load, strobe at p2 + 14.99 ns.
     - calibration bench
   * - R13
     - Slow draws calibrated at −40 °C kept codes that missed the residue row at 85 °C, partly because trim steps disturbed the bias.
     - high
     - Cascode gate lines at ten times their current. The strobe's margin is unchanged.
     - calibration bench (residue_error_far)
