Design notes
============

Each design failure met while building the stage, with its cause and fix, and every attempt at a figure that still misses. Figures name the run that made them and say schematic, model or extracted. Runs named ``signoff sim`` were made with ``signoff sim signoff/navmdac.toml BENCH --corner CORNER`` on the schematic netlists.

Circuit failures
----------------

Calibration test cycle started with its load precharged
   The first D1 run (below) found code 1 at slow_cold and fast_hot with +60 mV and with -60 mV forced at the top comparator's input, and the same code at tt. A block trace of the search at slow_cold showed why. The settle cycle repeated the test cycle's step, so the next stage's input caps and the comparator caps came into the test cycle holding +0.76 V. When p2 closed them onto our output, charge sharing carried the residue most of the way, and code 0 reached 0.6 V by p2 + 4 ns in the test cycle against p2 + 14 ns in the settle cycle. Every test passed at code 0, and code 1 then missed the residue row at slow_cold by a wide margin (33.7 mV, schematic). The logic now has a ``test`` output, high in the test cycle only, which reaches the stage as ``cal_test``. In the settle cycle the decode forces code 6, whose level equals the sampled taps 13 and 3, so the residue and the load sit at mid-scale when the test's step starts. In the test cycle it forces code 5 as before. This is the step that the strobe time was derived for. The crossing is straight in both cycles.

Top plates left off VCM at slow_cold
   After the output reset change the stage bench still missed at slow_cold by 12.85 mV (trim 15, schematic), and the error of each conversion followed the residue of the conversion before it. A trace of the core's nodes over eight conversions (both edges of codes 1, 3, 4 and 6, each after a full-scale conversion from the other end, 12 lead cycles, slow_cold, trim 15) showed why. The amplifier's inner differential nodes (dp and dn, ep and en, up and un) stayed in proportion to its input throughout p2, so no node inside the amplifier was slow. The input itself, the top plates, ended p1 up to 0.55 mV apart and the outputs 0.6 mV apart, with the sign of the last residue. The top-plate switches to VCM are nfet and pfet lvt pairs whose sources sit at 0.9 V, 0.9 V from the nfet's body and 0.81 V from the pfet's, so at ss and -40 C the 2 um and 4 um pair hardly conducts, and the kick that p1 gives the top plates was not gone after 46 ns. Sampled that way, 0.55 mV on the top plates is about 2.2 mV at the output. The switches are now four times wider (8 um and 16 um). On the eight conversions with the new load network (below) the worst error went from 3.94 mV to 0.53 mV (0.69 mV with eight times wider switches, from the larger junctions on the summing node). Widening the next stage's top switches alone, with ours as they were, gave 3.36 mV. The stage bench at slow_cold then gave 0.35 mV (``signoff sim``, schematic, 2026-12-22), against 12.85 mV before.

Output reset loaded the ladder midpoint
   At slow_cold the stage bench missed by 35.3 mV (trim 15, schematic) while tt gave 0.41 mV. A trace of the first ten cycles showed the ladder's midpoint t8, which is the stage's VCM, at 0.77 to 0.85 V through every p1 and back at 0.90 V in p2. The output reset switches tied both outputs to VCM, so in p1 the class-AB output stage drove its common-mode error into the 500 ohm midpoint of the ladder. The top plates were then sampled up to 0.13 V low, and the amplifier's input common mode in p2 fell with them. The reset is now a single gate between the two outputs, and the common-mode loop holds the outputs in p1 as it does in p2. The stage bench then gave 12.9 mV at slow_cold and 0.41 mV at tt (``signoff sim``, schematic). This is the first recorded attempt at the function row at slow_cold, see below.

Summing nodes with unequal neighbours in the drawn core
   On the first drawn core, the psrr bench with mismatch off gave 39.2 dB at tt (code 0) against 66.9 dB on the schematic, and the startup bench at fast_hot ended with the output common mode 96 and 105 mV low and a 19.4 mV residue (schematic: -5 mV and 9.1 mV). The channel's tracks had been packed by their left ends, with topp on the lowest track and topn on the highest, so the two summing nodes had different neighbours. The extraction showed topn 1.87 fF to ph1e_b against 0.88 fF for topp, 1.27 against 0.63 fF to the mirror node dn, and 0.80 against 0.06 fF to the follower nodes. ph1 ran beside refreshon for 11.6 fF (0.28 fF to refreshop), and refreshcn coupled 17.2 fF to sensep. Deleting every extracted capacitor on topp and topn from the deck gave 82 dB, which put the cause on the summing nodes. Only the top plates' capacitors to clocks and supply gave 43 dB, and only those to the amplifier's inner nets gave 45 dB (ngspice on the psrr deck, tt, mismatch off, one code). The channel is now stacked by kind, from the nfet row up: a vss shield, the nfet clocks, the quiet pairs each between vss shields (bottom plates, refresh caps, cmc and cmref, sense, topn, topp), the nets of both rows, the pfet clocks and a vss shield. Every clock serves one row only, so no clock stub crosses a quiet track. The stubs of a strip that holds a quiet pair are placed in mirror order, and the top-plate wires in the capacitor array are mirrored between the two rows. The two halves of every quiet pair now see the same clock and supply coupling within 0.05 fF (topp 1.38 fF, topn 1.35 fF), and refreshon sees 0.21 fF of ph1. The psrr bench with mismatch off gave 67.9 dB at tt, and the startup bench at fast_hot 2.30 and 2.10 us with the common mode 0.3 mV low and 3.2 mV high and a 9.2 and 9.0 mV residue (``signoff sim`` on the extracted core in a copy of the tree, 2026-12-23). The shields put about 28.5 fF of vss on each top plate and the core grew from 18,748 to 19,622 um2. The top plates keep 0.55 fF to ph1e_b inside the top-plate switches themselves, equal on both sides.

DAC levels off by the ladder's mismatch
   Over five mismatch samples at fast_hot the calibration bench kept code 1 and missed the residue row at 6.69 to 11.06 mV (extracted core and bias, below under the mismatch runs). The errors of each sample, with the common offset removed, were the same at both edges of a code and opposite between codes k and 7 - k (sample 1: -3.2, -8.7, -11.0 and -7.3 mV for codes 0 to 3, and the negatives for codes 7 to 4). An error that follows the code and not the residue is an error of the DAC level, and the pairing is that of the two taps that make a level, 9 + 2j and 7 - 2j. The string had one res_high_po strip a segment (w = 5.73, l = 0.92, 125 ohm), whose head resistance (about 60 ohm, mismatch 6.3 %/sqrt(w) in the kit) carries most of its mismatch, 1.3 % a segment. Each segment is now four strips of 500 ohm in parallel (l = 7.54), each with its own draw, 0.21 % a segment and the same 2 kohm within 0.3 %. The ladder bench (``signoff sim crossings/navmdac_mismatch.toml ladder --corner fast_hot,slow_cold --samples 5``, schematic, 200 ladders a sample, the residue error that the DAC levels alone give, one offset removed) gave a worst of 14.2 to 19.1 mV a sample (median ladder 5.5 to 6.2 mV) with the old string, and 2.15 to 2.64 mV (median 0.81 to 0.95 mV) with the new one, against its own budget of 3.2 mV, half the residue row. The resistor body area of the string grows from 84 to 2,765 um2 (the ladder is not drawn yet). Its tap capacitance grows with it, which the stage and comparator benches simulate through the kit's resistor model.

Trim legs of uneven widths
   The first trim legs were single devices of different widths, so the binary weights missed by the narrow-width effect. Every leg is now made of unit devices of one size.

Trim mirror in triode
   The nmos output mirror of the bias ran in triode at the top codes, because its cascode gate was set by a diode of the same length. A longer cascode diode (l = 8) now holds the mirror's Vds near 0.25 V at 60 uA.

Calibration flagged at slow_cold with the drawn blocks
   With the ladder, comparator, decode and clock buffers simulated from their extractions (bias from its schematic), the calibration bench at slow_cold raised the flag at both temperature ends without mismatch, and in two of three mismatch samples (``signoff sim signoff/navmdac.toml calibration --corner slow_cold --samples 3`` on b11356b, 2026-12-24). The one sample that found a code kept 14 at -40 C and 15 at 85 C. The stage's benches had only ever run these blocks from their schematics, which carry no wire since LVS took the estimates out, so nothing in CI had seen it.

   A scratch deck of the stage in calibration at a fixed trim, with cal and cal_test driven as the logic drives them, showed two causes (ngspice at slow_cold, nominal, every drawn block extracted, not committed). The phase lines were far heavier than the 150 fF that the clock drivers were sized for: each comparator puts about 46 fF of its own wire on every phase it uses, seven to a line, and the decode's row put 144 fF on ph2. ph2 crossed mid-supply 1.29 ns after the p2 pin, and xs and sel3 1.84 and 1.83 ns after it (schematics 0.39, 0.59 and 0.58 ns), while the strobe reached the comparator at p2 + 10.72 ns (10.33 ns). Then the drawn comparator decided late. Its preamplifier outputs carried about 37 fF of wire each, 9.3 fF of it between dp and dn, so their pole with the 48.8 kohm loads was near 2.5 ns against 0.6 ns on the schematic. In calibration the preamplifier starts p2 driven hard the wrong way, since the residue starts 0.59 V below the tap, and its output crossed zero 2.2 ns after the residue crossed the tap (schematic 0.3 ns). At code 15 the residue stood 642 mV at the strobe against a 590 mV tap and the comparator still reported a fail. Mismatch adds to it. In one later draw the amplifier's step at code 15 reached 601 mV at the strobe against 666 mV without mismatch, with the settled residue only 12 mV lower, so the draw's slewing, not its offset, took most of the margin.

   The clock buffers' phase, track and calibration chains now end in 20/50 um drivers in 5 um fingers, with each stage at a fanout near four, and the strobe's chain is widened at low fanout so that it keeps the schematic's delay. The decode's ph2-gated stacks are three to four times wider and its select and crossing drivers about twice as strong, and its drawing brings ph2 in at the right edge beside the gates it feeds (118 fF of wire on ph2 instead of 149). ph2 now crosses at 0.43 ns, xs and sel3 at 0.64 and 0.66 ns and their complements by 0.72 ns, and the strobe arrives at p2 + 10.34 ns, within design review D1's 1 ns. The comparator's preamplifier runs at twice its current (two pair devices and four tail copies, 20 uA a side) into loads of half the resistance (two 11.57 um strips a side, 24.95 kohm), so its gain and drain levels are unchanged, and tp and tn, dp and dn run short with a vss shield between each pair. Its outputs now carry 31 fF each with 2.9 fF between them, and in a run of the comparator alone on the slow_cold residue it passes with the residue 19 mV above its tap at the strobe (55 mV before), 18.5 mV at tt and 16 mV at fast_hot, against 6 to 9 mV on its schematic. The rest of the wire is in the rows' own bars and stubs. The seven preamplifiers draw 140 uA more.

Calibration keeps more bias than the residue row needs
   The datasheet said that the search finds the lowest amplifier bias that still settles, so that the stage draws only the current its corner needs. The calibration bench's conversions at fixed codes with no search (``make code-sweep``, every block extracted, no mismatch, the bench's next-stage network as the load, 2026-12-25) met the residue row at code 0 at every corner: 1.44 mV at tt, 4.65 mV at slow_cold and 1.36 mV at fast_hot, with 20.5, 14.6 and 28.4 uA of bias current. In the CI run of record the search kept code 3 at tt (28.8 uA), 10 at slow_cold (34.0 uA) and 1 at fast_hot (32.2 uA). Codes 1 and 2 gave 3.39 and 2.61 mV at slow_cold. The cause is the test itself: it judges a full-scale step at p2 + 10 ns against a tap 0.2 V short of it, while the row judges the residue at the end of p2, so the test asks for more speed than the row, most at slow_cold, where the slew rate that the model bench fits is lowest (0.146 V/ns at trim 15 against 0.167 at tt, CI run of record). The kept code is also one above the first that passes, by design. Not fixed: the datasheet and README now say what the search does and give these figures, and the gap is on the pending list. A later strobe or a tap nearer the step's end would bring the test closer to the row; no fixed-code run was made over mismatch or at the far temperature end, where the lowest code that meets the row is not known. With a second stage as the load (next entry) code 0 misses the row at slow_cold and the gap is different.

Calibration test failed with a second stage as the load
   Every run of the calibration bench, and every check of its test, loaded the stage with the bench's next-stage network. With a second navmdac_stage as the load (its inputs on our outputs, its phases swapped, its own 20 ohm references, cal low, trim 10, 1 pF a side on its outputs), the test step at p2 + 10 ns fell short of the tap even at trim 15: 0.565 V against a 0.589 V tap at tt and 0.500 V against 0.590 V at slow_cold, where the network gave 0.710 V and 0.653 V. With either load the step stood at 0.781 to 0.784 V at p2e falling. At code 0 the gap was wider: 0.356 against 0.554 V at p2 + 10 ns at tt, and 0.7674 against 0.7817 V at p2e falling, 14 mV short of the settled step. The last time constant of the step at trim 15 and tt was 5.3 ns with the second stage and 3.5 ns with the network. These figures come from a scratch deck of the stage at a fixed trim with cal and cal_test driven as the logic drives them (ngspice on decks written by ``signoff sim``, every block extracted, 2026-12-25, not committed). The calibration bench itself, with the second stage and the strobe at p2 + 10 ns, ended its search at tt with flag high and trim 15 after 33 cycles (``signoff sim signoff/navmdac.toml calibration --corner tt``). In six mismatch draws of the scratch deck at slow_cold the trim-15 step stood at 0.397 to 0.613 V at p2 + 10 ns and settled at 0.734 to 0.806 V, so the stage's own offset moves the test's pass point about as much as its speed does.

   Cause: the test judged the step early in p2, where the load and the draw move it by tenths of a volt, while the residue row judges the end of p2, and the network was lighter than a real stage (bench failures, below). Fix: the calibration bench loads the stage with a second navmdac_stage, and the strobe comes where a code whose 0.8 V step just reaches the tap, settling with one pole from p2 + 2.5 ns, would be left 6.4 mV short at p2e falling. That is p2 + 14.99 ns at 10 MS/s and p2 + 7.81 ns at 20 MS/s. Fitted to the transistor steps with a second stage as the load, the pole starts at p2 + 2.4 ns at trim 15 and p2 + 3.6 ns at code 0. The first cut of that rule took the pole's start at p2 + 2 ns and let 12.8 mV stand on the step, on the view that a conversion's step is half the test's (attempt 1 below). It is not. A conversion that follows a full-scale one of the other sign finds the second stage's 4C plates at its far DAC level, so its settling error was as large as the test step's or larger. The second cut started the pole at p2 + 3 ns (p2 + 15.35 ns, attempt 2), and a mismatch sample whose own offset let a slow code pass missed the row by 0.15 mV. The logic bench's clocks follow the strobe, and its cases' time constants are scaled with it so that each keeps its first passing code and 13 mV of clearance. At 20 MS/s its middle case now first passes at code 11 (12 before). A run with two stages costs about 2.4 times the CPU of one with the network (four scratch runs of six cycles, 1,163 against 483 CPU-seconds), and the calibration bench's time-out is 240 minutes. The second stage also shows what the network hid at 20 MS/s: there trim 15 leaves 24.89 mV of residue error (CI run of 34b7151) against 3.15 mV with the network, so the stretch row is not met and stands in ``signoff/pending``. The model bench's core runs keep the network as their load, so against the model the search now keeps lower codes than on the transistors (``signoff/pending``, model_load).

Trim steps disturbed the bias through the next test
   In searches of the calibration bench's own decks at slow_cold (every block extracted, a second stage as the load, the residue saved, 2026-12-25, not committed), the settle cycles after trim steps of several bits did not return the residue to mid-scale. Without mismatch the settle cycles of codes 2, 4 and 8 stood at +0.26 to +0.27 V at the strobe against +0.09 to +0.11 V for the others and ended 32 mV above mid-scale, and the tests of codes 8 and 10 read 583.6 and 583.9 mV at the strobe against 589.0 and 586.5 mV for codes 7 and 9. In mismatch sample 2 the settle cycles of codes 2 and 4 ended at +0.24 V, so their tests started ahead and read 570.6 and 585.7 mV against 436.8 and 486.7 mV for codes 1 and 3. The search there kept 7 at -40 C and 15 at 85 C, and code 7 at 85 C gave 8.35 mV of residue error.

   Cause: each trim bit that turns on connects its cascode gate line, parked at a rail, to vcasn or vcasp. The drawn lines carry 50 to 68 fF of wire each, against 118 and 93 fF on vcasn and vcasp themselves, and the diodes that set those levels ran at 2.7 and 2.3 uA. In a run of the extracted bias alone at slow_cold with the trim stepped as the search steps it, vcasn fell from 0.976 to 0.506 V at the step from 7 to 8 and took about 150 ns to come back, and the ibp level stood 176 mV off its final value 50 ns after a step and 6.4 mV off after 150 ns. The schematic, with no wire on those lines, moved by 2.4 mV. Fix: the cascode gate branches run at ten times their current (23 and 27 uA, each device as m = 10 of its old size, so the levels are unchanged). The same run gave 10.8 mV at 50 ns and 0.1 mV at 150 ns, and 18.2 and 2.7 mV in a mismatch draw of that run (seed 2). The bias block grew from 387.0 x 35.9 um to 415.9 x 34.9 um.

Bench and tool failures
-----------------------

Next-stage network heavier than a real stage
   The bench's next-stage network lumped the seven comparator caps with their top plates on VCM through our p2 and their input plates floating through our p1, so they came back holding our last residue. Its top-plate and input gates were normal-threshold devices, which hardly conduct at VCM at slow_cold, so the network's own top plates crept for tens of nanoseconds. The network now copies what a real stage shows in its p1 (``bench/harness.inc``): the core's input and top-plate switches, its feedback caps to a node at its common mode, and lumped comparators whose input plates sit on their taps (mean VCM) in our p1 and whose top plates float onto about 80 fF of preamplifier gate in our p2. The 4C bottom plates float through our p1, where a real stage holds them at its DAC level, within 50 mV a side of our last residue.

   The check runs outside CI: the stage loaded by a second navmdac_stage with its phases swapped (its own output on the network), against the stage loaded by the network, over the eight conversions of the trace above (trim 15, 12 lead cycles, schematic, ngspice on decks written by ``signoff sim`` for the stage bench, 2026-12-22).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Core
        - Old network
        - New network
        - Second stage
      * - tt
        - top switches 8/16 um
        -
        - 0.87 mV
        - 0.82 mV
      * - slow_cold
        - top switches 8/16 um
        -
        - 0.54 mV
        - 0.46 mV
      * - slow_cold
        - top switches 2/4 um (before)
        - 12.31 mV
        - 3.94 mV
        - 4.42 mV

   In that check, in conversion at trim 15 on the schematic blocks and before the comparator's preamplifier input pair was doubled, the network was within 1 mV of the real load and never lighter, and with the earlier core 0.48 mV lighter, because the real stage's own slow top plates added to the load. It was never made at the calibration's strobe. With every block extracted the network is lighter than a second stage, at the strobe and at the end of p2 (circuit failures, above), so the calibration bench now loads the stage with a second stage. The other benches keep the network, since the second stage costs about 2.4 times the CPU.

Operating-point search of the psrr bench gave up
   With the first drawn core, 22 of 30 psrr samples read -999 dB in the pre-landing CI run, the bench's guard for an operating point with current left in the floating plates. In tt sample 2 at code 0 the refresh caps needed a common-mode shift of -65 mV, and the search, whose slope came from a 1 mV probe, still left 44 nA after its ten operating points. The slopes are now updated by the secant of the last two points, and a later code starts from the levels and slopes of the code before, so it needs about two operating points instead of eleven. Servo sources in place of the search (B-sources of 1e7 and 1e8 V/A driven by the inductor currents) were tried first. They gave one operating point a code with mismatch off, but some mismatch samples then had no operating point at all, and they were dropped. A failed operating point now leaves the guard's inputs at values that void the code, where it had left the last code's values. The trim code goes straight onto the bench's trim sources, so the circuit is no longer reloaded for each code, and the psrr bench judges codes 0, 7 and 15. Over all sixteen codes the rejection of a sample moved by up to 1.3 dB, but the worst of codes 0, 7 and 15 was within 0.11 dB of the worst of all sixteen in each of the ten tt samples (first drawn core, ``signoff sim`` before this change, 2026-12-23). A psrr sample now takes about 20 s and a loop run about two minutes, against two and four minutes before.

ngspice used its older sparse solver
   This ngspice is built with KLU but took SPARSE 1.3 for every run (its log says which). With ``.option klu`` a fixed-code stage run at slow_cold took 168 CPU-seconds against 270, with the same residues to the microvolt, and the loop bench a fifth less. Every deck asks for KLU now.

Benches ran the machine out of memory
   Each ngspice run of the stage with the extracted core holds about 0.8 GB. With signoff running eight benches at once and the stage and calibration benches each running four simulations side by side, a CI run on a fresh clone reached 24 GB, and the kernel killed the calibration search at tt, which failed the bench. The two benches now run two simulations at a time (``CALIBRATION_WORKERS``, default 2), at most 16 runs and about 13 GB in all.

Search and conversions on one mismatch draw
   The calibration bench simulates a sample's search and its conversions in separate decks, so they must draw the same mismatch for the stage. ngspice draws each kit device's mismatch in the order in which the deck's instances are expanded, and the stage is the first instance of kit devices in every stage deck. Eight kit buffers placed after the stage left an operating point of slow_cold sample 1 unchanged to 0.1 mV, and the same buffers placed before it moved the top comparator's preamplifier output by 44 mV (ngspice on the fixed-code deck, every drawn block extracted, 2026-12-24). The logic of the search decks and the trim buffers of the fixed-code decks both come after the stage, so both see one draw.

Mismatch of parallel units drawn as one unit's
   The kit scales a transistor's mismatch by its own ``mult`` parameter, and an instance's ``m=`` multiplies its current without reaching it. Every set of parallel units in our netlists gives ``m=`` only (the bias schematic, and the merged extractions of the bias, decode and clock buffers), so each set draws the threshold spread of a single unit, too wide by the square root of its count. Two hundred nfet_01v8 draws of 1 by 0.15 um (ss models, 27 C, 0.6 V on the gate) showed it: 51.9 % relative spread of drain current at m=1 and at m=4, and 26.0 % with ``m=4 mult=4`` (ngspice with signoff's set-up, 2026-12-26, scratch decks). The bias's mirrors (m=10 to 30) and trim legs (m=4 to 32) are the sets that matter, so the mismatch samples of every bench have drawn the bias's currents and trim steps with too much spread. The fix is ``mult=`` beside every ``m=`` on a kit device, in the schematic and in ``navmdac.units``. It is not made yet, since it moves every mismatch draw and this session's one whole CI run went to the CI time (``signoff/pending``, unit_mismatch).

Amplify state without an operating point once the bias was extracted
   In the first CI run with every drawn block extracted (fresh clone of c551dac, 2026-12-25), every code of the models configuration's loop and psrr benches read -999, the guard of a failed operating point: dynamic and true gmin stepping and source stepping all failed, and ngspice fell back to a transient operating point. The drawn core's configuration ran the same loop deck on the same extractions and found every point by true gmin stepping. The only difference between the two decks' cells was the kit's buffer on the trim bits, which the drawn core's configuration simulates from its layout and the models configuration from its schematic. The models configuration's tt deck with the buffer's extraction pasted in found its points as well (ngspice on a copy of the CI run's deck), so the models configuration now simulates the buffer from the kit's layout too. The loop bench then gave 74.61 deg worst and the psrr bench 44.7 dB at fast_hot over two samples (``signoff sim``). Why one buffer's model decides whether gmin stepping succeeds was not found. The points were found only by true gmin stepping before this change, and they still are.

Logic sink would not repeat
   The seeded sink that stands for the shared logic was first written as a 20-cycle PWL with ``r=0``. ngspice refuses ``r=`` on a current source ("unknown parameter (r)") and aborts the run. The generator now writes 250 cycles (25 us) outright, longer than any bench run.

Logic sink time points collapsed
   The generator printed the sink's times with five significant digits. Past 10 us the spikes' 0.5 ns steps rounded onto each other, and ngspice warned 600 times of non-increasing PWL points and dropped them. Times are now printed with seven digits, and the committed file was rewritten by its generator.

Kit buffer missing from the calibration bench
   The calibration bench is a command bench, and its ``cell`` list did not name sky130_fd_sc_hd__buf_2, which the logic's output bridges and the fixed-code runs use. Every calibration run stopped at once on an unknown subcircuit, and the calibration rows had no value in CI. The kit buffer is now listed.

Search read past the end of its run
   The far-end search run ended exactly at the time where the bench reads the kept code. At 20 MS/s the rounding put that time outside the run and the bench failed. Every run now ends a tenth of a period after the last time that is read.

Floating-plate search at the microvolt scale
   After the bias went to its schematic and the ladder grew, every deck drew other mismatch values, and the psrr bench gave -999 dB, its guard for an operating point with current left in a floating plate, in 8 of the 30 locked samples (``signoff sim signoff/navmdac.toml psrr --corner tt,slow_cold,fast_hot``) and in sample 1 at seven of the nine crossings. Those samples have amplifier offsets of 3 to 11 mV. The bench held the refresh caps' outer plates, and so the outputs, at 0.9 V plus a searched shift, which left the common-mode loop open at DC: the common-mode current then jumped between -2.24 and +3.14 uA within 1 uV of shift (ff 1.71 V 85 C, sample 1, the same with a relative tolerance of 1e-6), and no operating point met the guard. A bracket on the secant steps did not help, since the jump is between two operating points. The bench now lets the outputs go, and the refresh caps' inner plates follow the output common mode less vcm - cmref, the charge that p1 leaves on them, through the same 1 GH inductors. That closes the common-mode loop at DC as the refresh does over many cycles. The top plates' offset is searched on the output difference, bracketed and closed in by false position (Illinois). Where the old bench had met its guard, the new one gave the same rejection within 0.03 dB in the ten tt samples, and it now gives a figure in all 30 samples: 48.4, 44.5 and 50.2 dB worst at tt, slow_cold and fast_hot, for about the same CPU time (14 CPU-minutes for the 30). Near balance some samples still have two operating points a few millivolts apart in the output difference (one tt sample: -2.8 and +3.7 mV at the same offset to 0.1 nV), so the search ends within 5 mV, or where the bracket closes on the jump. With the loop closed, the output common mode is the circuit's own. In slow_cold sample 1 at code 0 it sits 109 mV low, past the guard of 100 mV, with 56.0 dB of rejection there. The common-mode guard is now 150 mV, which still voids a railed loop, hundreds of millivolts off. The loop bench keeps the old construction: it runs without mismatch, and every run of it gave a figure.

Code read while it was still guaranteed
   The stage bench read d2..d0 at p2e falling, which would pass a decode whose outputs go idle when p2 falls. It now reads them 2 ns after the next p1 rise, where the correction logic takes them (second review, case 4).

Loop bench scalars lost
   The loop bench computed its margins with ``let`` after each ``ac``. Each analysis opens a new plot, so scalars defined before it vanished. The bench now defines them up front in the const plot.

Model bench inputs a millivolt from a threshold
   The model bench first took the calibration bench's sixteen points, placed on the nominal 0.8 V span. At fast_hot it gave 780.66 mV (``signoff sim signoff/navmdac.toml model --corner fast_hot``, extracted core, 2026-12-23) while fourteen of the inputs agreed within 0.37 mV. The 20 ohm reference sources take about 2 % of the span from the 2 kohm ladder, 782.25 mV between the pins at fast_hot, so thresholds 2 and 6 sit at -391.13 and +391.13 mV and the points at -389.97 and +389.97 mV lie 1.16 mV inside them. The transistor flash decided codes 1 and 6 there and the model's ideal comparators 2 and 5. Both codes are right for a stage with one redundant bit, but each moves the residue by 0.8 V. The points are now placed on the span that the ladder sees (90 mV of a 0.8 V span inside each region's ends, 9.8 mV from the thresholds), and fast_hot gives 0.37 mV. The old points are kept as a listed miss in ``signoff/pending`` (``make model-nominal``, which gave 780.66 mV again on the final bench, 2026-12-23). The calibration bench keeps its points, since there the error is taken against the code that the stage chose.

Core runs slower than the stage's own step
   The first model bench drove the core's crossing switches from kit buffers on p2 and its DAC levels from ideal sources through 500 ohm. Its +0.8 V step was 0.3 to 0.6 ns slower than the stage's calibration step, so the search against the model kept code 2 at tt and 10 at slow_cold, where the transistor calibration bench keeps 1 and 8. The core runs now hold code 5 through the real decode (a fixed thermometer code on its inputs) and take the DAC level from the real ladder. They cost about twice the CPU time, and the model's codes match the transistors' at every corner.

Slew read through the switches' kick
   The switches kick the output by up to 0.4 V within the first nanosecond of p2, either way. Read from the p2 edge, the slew rate came out at 0.75 to 0.9 V/ns with no trend in the bias current. It is now read after the residue last leaves the first quarter of its way up.

Rows and their attempts
-----------------------

model_agreement at fast_hot (model bench)
   Attempt 1: the seven comparators' thresholds from a block run on the ladder, each after a full-scale input from the far end, with the comparator bench's 10 uA bias, put into the model's offsets. They were 4.4, 5.5, 9.1 and 0 mV for comparators 1 and 7, 2 and 6, 3 and 5, and 4, and comparator 3's offset flipped the -190 mV input, which the transistor flash kept at code 3. Attempt 2: the same run with the bias block supplying the comparators' current gave 0.52, 0.58 and 1.45 mV, still short of the 1.16 mV that the stage's flash showed at comparator 2. The shift is a memory of the previous full-scale input that appears in the whole stage only, so a fixed offset does not hold it, and both attempts were taken out (50 to 90 CPU-seconds a corner). Attempt 3: the points placed on the ladder's actual span (above, bench failures), 780.66 mV to 0.37 mV. Met, with the nominal points kept as a listed miss.

function at slow_cold (stage bench, trim 15)
   Attempt 1: output reset between the outputs instead of to VCM (above), 35.3 mV to 12.9 mV (schematic). Attempt 2: top-plate switches four times wider and the next-stage network made true to a real stage (above), 12.85 mV to 0.35 mV (``signoff sim``, schematic without the core's estimated wire loads, 2026-12-22). On the extracted core the same bench gave 1.04 mV at slow_cold, 1.17 mV at tt and 1.39 mV at fast_hot (``signoff sim`` with the core's layout key, 2026-12-22), and as four runs with the common-mode loop started settled 0.94, 0.94 and 1.39 mV (pre-landing CI run). Met.

calibration_found at slow_cold with the drawn blocks (calibration bench, own rows over three mismatch samples)
   Before: flag high at both temperature ends without mismatch and in two of three samples (above, circuit failures). Attempt 1: the clock buffers and the decode sized for their drawn lines and the comparator's preamplifier at twice its current into half the load (above). With the bias still from its schematic, the bench kept code 9 at -40 C in 19 cycles and 10 at 85 C, with 1.21 and 1.14 mV of residue error, and codes 5 and 8, 7 and 8, and 15 and 15 in three samples, every flag low; tt kept 3 (2 at -40 C) with 1.83 mW, and fast_hot 1 at both ends (``signoff sim signoff/navmdac.toml calibration --corner slow_cold --samples 3`` and ``--corner tt,fast_hot``, 2026-12-25). The third sample passed only at code 14 or 15, at both ends, so its margin is thin: with code 15 held, its test residue stood 601 mV at the strobe at -40 C and 606 mV at 85 C against a 591 mV tap, where the comparator needs about 19 mV. In the CI run of record (fresh clone of d28becd, every drawn block extracted, the bias, decode and clock buffers with their units merged, 2026-12-25) the search kept 3 at tt (2 at -40 C), 10 at slow_cold at both ends and 1 at fast_hot, and over the three locked samples at slow_cold 5 and 7, 5 and 13, and 10 and 11 (-40 C and 85 C), every flag low, with at most 2.64 mV of residue error (2.54 mV with the far end's code). Power at tt is 1.83 mW with code 3, against 1.16 mW with code 2 before: the seven preamplifiers' extra 140 uA and the drawn wire on every clock line, which the schematics left out. Three further draws outside CI (seed 2 of ``signoff sim``, searches only) kept 4 and 6, 10 and 10, and 3 and 15, every flag low; in the last one, at 85 C with code 15 held, the test residue stood 598 mV at the strobe against a 591 mV tap and settled 30 mV below the nominal stage's, so it passed on the comparator's own offset. Met, with that margin.

calibration_found, residue_error and residue_error_cross with a second stage as the load (calibration bench)
   Before: with the strobe at p2 + 10 ns the search at tt ended with flag high and trim 15 after 33 cycles (circuit failures, above). Attempt 1: strobe at p2 + 16.75 ns. The search kept 3 at tt (2 at -40 C), 6 at slow_cold (8 at 85 C) and 1 at fast_hot (1 at -40 C), and 4 and 5, 3 and 10, and 8 and 9 in the three mismatch samples at slow_cold (-40 and 85 C), every flag low. The conversions missed: tt gave 5.17 mV with code 3 and 6.64 mV with code 2, found at -40 C (residue_error_cross), and slow_cold 7.67 mV with code 6 (residue_error) and 5.51 mV with code 8. fast_hot gave 3.97 mV with code 1. The worst conversions were those after a full-scale conversion of the other sign (``signoff sim signoff/navmdac.toml calibration --corner tt,slow_cold,fast_hot`` and ``--corner slow_cold --samples 3``, every block extracted, 2026-12-25; the samples' conversions were stopped). A scratch deck with a different strobe time in each of four test cycles (p2 + 14.5 to 16 ns, cmp_cal read as the logic reads it) then gave the first passing code against the strobe. At p2 + 15.35 ns, code 4 passes at tt and code 3 does not, code 2 fails at -40 C, code 8 at slow_cold sits at the tap and code 10 passes, fast_hot's code 0 sits 3 mV above the tap, and trim 15 passes at slow_cold in the nominal stage and three mismatch draws at both temperature ends, the closest 17 mV clear (2026-12-25, not committed). Attempt 2: strobe at p2 + 15.35 ns (circuit failures, above). In the CI run of 34b7151 the search kept 5 at tt (4 at -40 C), 8 at slow_cold (11 at 85 C) and 1 at fast_hot (1 at -40 C), every flag low, with 3.38 and 4.13 mV at tt, 5.52 and 4.75 mV at slow_cold and 3.97 mV at fast_hot, and 1.91 mW at tt. The three mismatch samples at slow_cold kept 5 and 8, 5 and 14, and 12 and 12, every flag low, but sample 2 missed residue_error_mismatch with code 5 at 6.55 mV (sample 1 with code 5: 5.38 mV). The run was stopped there, after 81 minutes, with every other row met so far and navmdac_core SIGNOFF PASS. Attempt 3: strobe at p2 + 14.99 ns (circuit failures, above). The calibration bench alone (``signoff sim signoff/navmdac.toml calibration --corner tt,fast_hot`` and ``--corner slow_cold --samples 3``, every block extracted, 2026-12-25) kept 5 at tt (4 at -40 C) with 3.38 and 4.12 mV of residue error and 1.91 mW, 12 at slow_cold at both temperature ends with 3.27 mV, and 2 at fast_hot (1 at -40 C) with 3.09 and 3.98 mV. The three samples kept 6 and 9, 7 and 15, and 12 and 13, every flag low, with 5.11 and 3.22, 4.83 and 2.92, and 2.58 and 2.28 mV (own code and the far end's). Met on that bench. The whole CI was not run on this commit, and the stretch run at 20 MS/s was not repeated.

residue_error_far and its mismatch row, a slow chip calibrated at -40 C and run at 85 C (calibration bench)
   The calibration rows converted each code only at the corner's own temperature, so at slow_cold a code found at -40 C was never converted at 85 C. The bench now converts the codes found at both temperature ends at both ends, and the rows residue_error_far (every corner) and residue_error_far_mismatch (slow_cold) hold the far end. The calibration bench's mismatch rows run four samples instead of three. Before: with the strobe at p2 + 14.99 ns and the bias as it was, searches of the bench's own decks at slow_cold kept 12 at both temperature ends without mismatch, 6 at -40 C and 9 at 85 C in sample 1, and 7 and 15 in sample 2. Held at 85 C, sample 1's code 6 gave 6.06 mV (4.62 mV at -40 C), and sample 2's code 7 gave 8.35 mV. Sample 2's search at -40 C first passed at code 6, after a settle cycle that ended 65 mV above the others (circuit failures, above). These were scratch runs on the bench's decks, every block extracted, 2026-12-25, not committed.

   Attempt 1: the bias's cascode gate lines at ten times their current (circuit failures, above). ngspice draws the devices' mismatch in netlist order, so a sample of a given seed is a different draw once a netlist changes, and the samples below are not those above. In the CI run of dfe6044 (fresh clone, every block extracted) the search kept 8 at -40 C and 12 at 85 C at slow_cold, where it kept 12 at both ends before, because the tests after trim steps of several bits no longer read low. Code 8 gave 5.52 mV at -40 C and 5.93 mV at 85 C, and code 12 3.27 and 3.66 mV. tt kept 5 (4 at -40 C) with 3.38, 4.12 and 3.61 mV (own code, far end's code, both at the far end), and fast_hot 2 (1 at -40 C) with 3.09, 3.98 and 3.20 mV. The four samples at slow_cold kept 11 and 13, 7 and 10, 13 and 14, and 14 and 15 (-40 and 85 C), every flag low, and their worst figures were 5.66, 3.62, 3.10 and 3.17 mV over both codes at both ends. Power at tt rose from 1.91 to 1.96 mW. Every row met. The margin is thin, 0.47 mV for the nominal slow chip calibrated cold and run hot, and nothing in the search adds margin for the offset's spread or for the slowing from -40 C to 85 C, so other draws can still miss.

   Where the margin could come from: a scratch run of the stage in calibration at slow_cold, -40 C, no mismatch, every block as in dfe6044, with cal and cal_test driven as the logic drives them and the trim stepped through every code without stopping (2026-12-26, not committed), read the test residue at the strobe as 568.8, 581.5, 592.9 and 603.1 mV at codes 5 to 8, about 11 mV a code, with the comparator failing at 6 and passing from 7 on. Code 9 read 592.7 mV, 10 mV below code 8, though its step settled 0.4 mV higher at p2e falling, so the tests are still not quite monotonic in the code. The residue fell by 21 to 22 mV at each code for a strobe 1 ns earlier. A strobe that much earlier would keep about 10 or 11 there, but the search at 85 C first passed at 11 without mismatch, where the test residue rose about 10 mV a code (searches of the bench's decks before the bias change), and at 14 in sample 4 of the CI run, so the same strobe would likely raise the flag in such draws. This was not run. Margin therefore needs a faster top of the trim range or a test that the stage's offset does not move. The same sweep at 85 C was killed before it ended.

residue_error and residue_error_cross at slow_cold (calibration bench)
   Before the test-cycle fix the D1 runs at slow_cold kept code 1 and missed by 33.7 mV. After the fix, ``signoff sim signoff/navmdac.toml calibration --corner slow_cold`` again kept code 1 and missed by 33.7 mV, and the code found at 85 C (5) missed by 31.8 mV. After the output reset change the search kept code 2 in 5 cycles and missed by 23.2 mV (code 5 found at 85 C, 18.7 mV), the same figures as the CI run of 2026-12-22. After the top-plate switch change, with the new next-stage network and the shortened bench, the search kept code 4 in 9 cycles and the error was 0.68 mV, with 0.79 mV for code 3 found at 85 C (``signoff sim``, schematic core, 2026-12-22). In the pre-landing CI run on the extracted core the search kept code 6 in 13 cycles at slow_cold, the same code at 85 C, and the error was 1.38 mV (tt: code 1, 1.32 mV; fast_hot: code 1, 1.75 mV). Met.

supply_rejection (psrr bench, ten mismatch samples)
   Worst of ten before: 29.5 dB at tt, 26.2 dB at slow_cold, 31.8 dB at fast_hot, against 40 dB. The bench held the floating top plates and the refresh caps at the levels that p1 leaves there (top plates at 0.9 V) through 1 GH inductors. A floating plate carries no DC current in p2, but a pinned one does: the amplifier's input offset then drove its offset current (about 8.6 uA a side in tt sample 3) through the refresh switches into the inductors, and the supply modulated that current into the output. The bench with the amplifier on the core still gave 29.5 dB at tt (sample 3). A sensitivity run on that sample (1 mV shifted into each of the 163 devices' thresholds in turn, 1 MHz output summed over them, 3.20e-2 against 3.38e-2 simulated) put almost all of it on the input quad (xmip, xmin, xmfp, xmfn), which is the input offset. With the top plates moved apart until no differential current flows (15.3 mV in that sample), the same sample gave 60.5 dB. The bench now finds those levels for every code with a short Newton search of operating points (differential current on the top plates, common-mode current on the refresh caps, under 1 nA left). No circuit was changed. Worst of ten after: 53.5 dB at tt, 49.0 dB at slow_cold, 55.7 dB at fast_hot (``signoff sim signoff/navmdac.toml psrr --corner tt,slow_cold,fast_hot``, schematic core, 2026-12-22). What is left at slow_cold is spread over the output stage (xpcn, xncp, xncn, xnon1, xpop1, xpdp). Met on the schematic core.

   On the extracted core the row missed. The pre-landing CI run read -999 dB in 22 of 30 samples, which was the bench's search (below, bench failures). With the search mended, the first drawn core gave 37.6 dB at tt, 37.2 dB at slow_cold and 37.1 dB at fast_hot, worst of ten (``signoff sim signoff/navmdac.toml psrr --corner tt,slow_cold,fast_hot`` with the core's layout key, 2026-12-23). The cause was the layout's unequal neighbours on the summing nodes (above, circuit failures). After the channel was restacked with shields, the same run gave 49.3 dB at tt, 44.4 dB at slow_cold (sample 2) and 51.3 dB at fast_hot, with the drawn bias block extracted too (2026-12-23). Met on the extracted core.

startup_time at fast_hot on the extracted core
   The first drawn core read 999 us at 85 C in the pre-landing CI run, where the output common mode ended 105 mV low (96 mV low at -40 C, which still counted as settled) and the residue 19.4 mV off zero. The ph1 line beside refreshon and the top plates' unequal clock coupling were the cause (circuit failures, above). After the channel was restacked, ``signoff sim signoff/navmdac.toml startup --corner tt,slow_cold,fast_hot`` on the extracted core and bias gave 2.2 to 2.8 us at every corner and both temperature ends (worst 2.80 us at slow_cold and -40 C), with the common mode within 10 mV, residues of 6.8 to 9.2 mV and at least 54.5 uA of bias current (2026-12-23). Met.

Phase margin of the drawn core
   The loop bench on the extracted core, every code, 0.5 pF and 2 pF, with the bias block from its schematic (``signoff sim signoff/navmdac_core.toml loop``, 2026-12-22). The schematic gave 79.6 and 86.3 degrees at tt (unity 99 MHz). The first clean layout left the dummy capacitors floating, and the loop's matrix was singular. With the dummies tied to vss the margin was 70.1 and 82.0 degrees at tt, and codes 0 and 1 failed at slow_cold. Keeping the amplifier's nets local (mirror-node wiring from 57 to 28 fF) and routing the top plates symmetrically gave 77.4 and 84.7 degrees at tt. Forcing every matched pair to at least two fingers broke the common-mode loop at slow_cold, because the common-mode devices then took other finger widths than their replica (xnref) and fell in another model bin. Fingers now keep the schematic device's own width: 77.0 and 84.6 degrees at tt (unity 73 MHz), 78.6 and 84.9 at slow_cold, 76.4 and 84.5 at fast_hot. The extraction puts 93 and 89 fF of wiring on topp and topn, 13 fF between them, and about 190 fF on each bottom-plate net.

   The bias block is drawn now as well (``layout/navmdac_bias.py``, 387 by 36 um, every mirror and trim leg an array of one unit device, the res_high_po resistor drawn with the kit's layers), because the core's configuration refused the row while a kit device in its deck had no layout. Its estimated wire loads left its schematic, and both configurations simulate its extraction. With the drawn bias the margins were 77.1 and 84.6 degrees at tt, 78.7 and 85.0 at slow_cold and 76.5 and 84.5 at fast_hot, and ``signoff run signoff/navmdac_core.toml`` ended SIGNOFF PASS (2026-12-23). After the core's channel was restacked (circuit failures, above) they were 76.9 and 84.5 degrees at tt, 78.6 and 84.8 at slow_cold and 76.3 and 84.4 at fast_hot, with the common-mode loop at 89.9 to 91.0 degrees (``signoff run`` in a copy of the tree, 2026-12-23).

Model, logic and flow
---------------------

Model bench
   The model bench (``navmdac/model.py``) fits the model at each corner from three block runs of the extracted core with the bias, ladder, decode and clock buffer at codes 0, 7 and 15, then runs the calibration RTL against the model, and compares model and transistor stage at the code found. The runs below are ``signoff sim signoff/navmdac.toml model --corner tt,slow_cold,fast_hot`` under ``make records`` (build/records/model, extracted core, 2026-12-23), about 250 CPU-seconds a corner:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Code kept (model, transistor calibration bench)
        - Gain at trim 15
        - Tau at trim 0, 7, 15 (ns)
        - Slew at trim 15 (V/ns)
        - agreement_mv
      * - tt
        - 1, 1
        - 3.9923
        - 5.71, 4.02, 3.28
        - 0.170
        - 0.34
      * - slow_cold
        - 8, 8
        - 3.9930
        - 7.40, 5.61, 4.58
        - 0.129
        - 0.39
      * - fast_hot
        - 1, 1
        - 3.9908
        - 4.35, 3.09, 2.57
        - 0.222
        - 0.37

   The differences are about +0.3 mV on negative residues and -0.1 to -0.3 mV on positive ones, so the stage's gain at the kept code is about 0.07 to 0.1 % above the law fitted to the core runs. The cause was not found. At slow_cold the gain deficit at code 0 is large (0.032), so GAIN_POWER comes out at 1.45, and at fast_hot the gain falls a little as the current rises, so GAIN_POWER is negative there. The top comparator decides 0.008 ns before the strobe at tt and slow_cold and 0.41 ns after it at fast_hot (the bench's short comparator run), and START carries that.

Logic bench and reset test
   ``python3 -m navmdac.logic`` runs the calibration RTL around the model in Icarus, with each case set up through the model's parameters so that its outcome follows from the equations (gain exactly 4, slew too fast to matter, tau going as current^-3, every decision at least 13 mV clear of the 0.6 V tap). Icarus was taken over Verilator for both tests, since the reset test needs four-state values. First pass at code 0, 7 and 15 keep 1, 8 and 15 with the flag low, in 3, 17 and 33 cycles. No pass keeps 15 with the flag high in 33 cycles. +60 and -60 mV on the top comparator keep 9 and 7 where the case without offset keeps 8. Reset at code 7 between its passing strobe and the edge that reads it, and at code 15, start the search again. At 20 MS/s the same model keeps 13, and a slower one raises the flag. Every case also checks that no output is unknown after any edge, that done rises on its exact cycle and within 34, and that the outputs hold afterwards. The reset test runs 36 copies of the logic from unknown registers, with rst_n at 0, 1 or X before reset, the clock running or held at 0, 1 or X, and cmp_cal at 0, 1 or X, and counts output bits unknown one clock after release. Both gave 0 (``signoff sim signoff/navmdac.toml logic``, 2026-12-23, 6 CPU-seconds). Patched copies of the RTL were caught as well: no +1 on the kept code (30 failures), flag never set (15), test in the wrong cycle (57), a wrong start code (14), flag left out of the reset (36 unknown bits) and a synchronous reset (42).

Flow
   ``python3 -m navmdac.flow`` runs the kit's stock OpenROAD flow on sky130hd from ``flow/config.mk`` through routing, finishing and the flow's KLayout DRC, timed at the ss 1.60 V -40 C and ff 1.95 V 100 C Liberty corners (just outside slow_cold and fast_hot) with a 5 % derate and a 50 ns clock. It gave a worst setup slack of 13.47 ns (slow corner, cmp_cal to done), a worst hold slack of 0.171 ns (fast corner, state register to state register) and 0 violations (router 0 after its second pass, 0 antenna nets, 0 DRC), with 56 logic cells of which 10 flip-flops (``signoff sim signoff/navmdac.toml flow``, 58 s wall, 68 CPU-seconds, 2026-12-23). LVS of the routed block was not run, since the flow's ``make lvs`` fails as installed.

Planted faults of the model and the logic
   bias_resistor_long lengthens the constant-gm resistor tenfold. The short stage bench then gave 15.56 mV at tt against 0.61 mV (``signoff sim signoff/navmdac.toml stage_short --corner tt`` in a patched copy, extracted core, 2026-12-23), and the model bench in the same copy measured a gain of 3.741 at trim 15 (3.992 clean), tau 7.96 ns (3.28) and a slew rate of 0.048 V/ns (0.170). Against that model the search raised the flag with trim 15, where the clean stage keeps 1. cal_wrap lets the kept code wrap past 15, and the logic bench counted 5 failures on it.

Records from the model
   ``make records`` runs the model bench at the three corners, the comparator bench's 30 mismatch samples at each, and then, from the model, the calibration search with each sample's top-comparator threshold error as OFFSET_7, and the stage's transfer over 1,000 inputs from -0.8 to +0.8 V at the code of each corner's own search (build/records, 2026-12-23). Every search raised done with the flag low. tt kept code 1 over offsets of -1.5 to 6.5 mV, slow_cold 7 or 8 over -2.5 to 3.5 mV in at most 17 cycles, and fast_hot 1 over 3.5 to 19.5 mV. The worst transfer error against 4(Vin - Vdac), no offset removed, was 1.06 mV at tt, 1.15 mV at slow_cold and 0.97 mV at fast_hot, each at an input next to the top or bottom threshold, where the residue is largest. These figures come from the model only.

Design review runs
------------------

D1: calibration with the top comparator's offset forced
   The calibration bench takes ``offset_mv`` from ``signoff sim --at offset_mv=60,-60``. It then puts a source of that value in series with the residue at the top comparator's input, in a copy of the stage netlist, and runs the search and the conversions at the corner only. A positive value makes the test stricter. The first run, before the test cycle was fixed (see above), found code 1 in all four cases. After the fix (``signoff sim signoff/navmdac.toml calibration --corner C --at offset_mv=60,-60``, schematic, 2026-12-22):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Offset
        - Code kept
        - Cycles
        - Residue error
      * - slow_cold
        - +60 mV
        - 5
        - 11
        - 29.8 mV
      * - slow_cold
        - -60 mV
        - 1
        - 3
        - 33.7 mV
      * - fast_hot
        - +60 mV
        - 1
        - 3
        - 0.62 mV
      * - fast_hot
        - -60 mV
        - 1
        - 3
        - 0.62 mV

   The offset now moves the code at slow_cold, and at fast_hot code 0 passes even the strictest test. The flag stayed low in every case. These runs were made before the output reset was changed (above). The residue row misses at slow_cold whatever the code (see below), so D1 stays open there.

   Rerun on the present design (extracted core and bias, restacked channel), ``signoff sim signoff/navmdac.toml calibration --corner slow_cold,fast_hot --at offset_mv=60,-60 --at fclk=10e6``, 2026-12-23: at fast_hot both offsets kept code 1 in 3 cycles with 1.21 mV of residue error, as without an offset. At slow_cold -60 mV kept code 4 in 9 cycles with 1.21 mV, and +60 mV kept code 15 in 33 cycles with 0.72 mV, against code 8 in 17 cycles without an offset. The flag stayed low in all four, and every residue error met the row. Note that +60 mV at slow_cold takes the search to the last code, 7 cycles inside the 40-cycle limit.

Mismatch beyond the locked samples
   ``python3 crossings/mismatch.py -j 4`` (the calibration part of ``make mismatch``; five fixed-seed samples at slow_cold and at fast_hot, extracted core, bias and other blocks from their schematics, 2026-12-23, after the ladder change). The flag stayed low in every sample, and the stage's offset is left untrimmed.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Sample
        - Code kept
        - Cycles
        - Code found at the far end
        - Residue error
        - Residue error, far-end code
      * - slow_cold
        - 1
        - 4
        - 9
        - 4
        - 1.33 mV
        - 1.33 mV
      * - slow_cold
        - 2
        - 10
        - 21
        - 8
        - 1.84 mV
        - 1.91 mV
      * - slow_cold
        - 3
        - 10
        - 21
        - 8
        - 2.15 mV
        - 2.30 mV
      * - slow_cold
        - 4
        - 9
        - 19
        - 9
        - 2.50 mV
        - 2.50 mV
      * - slow_cold
        - 5
        - 5
        - 11
        - 6
        - 1.46 mV
        - 1.43 mV
      * - fast_hot
        - 1
        - 1
        - 3
        - 1
        - 1.84 mV
        - 1.84 mV
      * - fast_hot
        - 2
        - 1
        - 3
        - 1
        - 1.90 mV
        - 1.90 mV
      * - fast_hot
        - 3
        - 1
        - 3
        - 1
        - 1.16 mV
        - 1.16 mV
      * - fast_hot
        - 4
        - 1
        - 3
        - 1
        - 2.04 mV
        - 2.04 mV
      * - fast_hot
        - 5
        - 1
        - 3
        - 1
        - 1.80 mV
        - 1.80 mV

   The worst sample gives 2.50 mV against 6.4 mV. Before the ladder change, the same bench at fast_hot (extracted core and bias, ``CALIBRATION_WORKERS=1 signoff sim crossings/navmdac_mismatch.toml calibration --corner fast_hot -j 5``) kept code 1 in samples 1 to 4 and missed at 11.06, 10.63, 6.69 and 8.44 mV, and sample 5 gave no value because the operating point of its -40 C search did not converge. The cause was the ladder (circuit failures, DAC levels off by the ladder's mismatch). Since the ladder change adds devices to every deck, the samples draw other values than before, so a sample number names a different draw in each table.


D7: DAC path step at slow_cold
   ``bench/dac_path.sp`` steps the 4C bottom plates of both sides from the opposite reference to taps 15 and 1 through the select gates and the straight crossing gates, with the open gates and input switches hanging on the plates. At slow_cold the tail time constant is 0.55 ns on the dach side and 0.30 ns on the dacl side, and both plates are within 1 mV of their level 3.7 ns after the select edge (``signoff sim signoff/navmdac.toml dac_path --corner slow_cold``, schematic, ideal 0.3 ns select edges). The budget was 1 ns.

Second review, case 3: calibration from a supply ramp
   The calibration bench takes ``hold_us`` from ``signoff sim --at hold_us=5``. The supply then ramps from zero in 1 us, rst_n stays low for 1 us plus the hold with the clocks running, and the search and conversions follow. At tt with a 5 us hold (rst_n rising at 6.05 us), the search kept code 1 after 3 cycles with the flag low, and the residue error was 0.71 mV, the same code and figure as the bench without a ramp. The deck was written by ``signoff sim signoff/navmdac.toml calibration --corner tt --at hold_us=5`` and, since the 133 cycles outran the bench's time limit under load, run to its end with ngspice in the same folder and read with the bench's own functions (schematic, before the output reset change). A search that starts without the hold was not run.

D6: CI wall time
   ``.ci/run`` on a fresh clone with an empty HOME, 8 cores, 2026-12-22, before this work: ``make test`` took 3420 s and ended SIGNOFF OPEN. Its longest path was the calibration bench at slow_cold, whose search and 32 conversions were one 74-cycle run at about 30 s a cycle with eleven ngspice runs on 8 cores. The planted fault then reran the 46-cycle stage bench (703 s).

   The benches were cut as follows. The search stops one cycle after done rises (ngspice ``stop when`` and ``resume`` under d_cosim), and a search that has not ended after 40 cycles fails the bench. The conversions of each code kept run as four fixed-code runs of four conversions side by side, and the stage bench spreads its 22 conversions over four runs the same way. Each such run starts with the common-mode loop settled, by an ``.ic`` on the core's labelled nets (cmc and the refresh caps at cmref, the outputs at the ladder midpoint) taken from an operating point of the same deck. From a cold start the loop closes by about a third a cycle, and the output common mode was still 0.69 V at cycle 3 and 0.87 V at cycle 9 (tt and slow_cold alike, against about 0.89 V), where the chip holds rst_n for 50 cycles. Two zero cycles come ahead of the first full-scale step. Without them the first conversion read 2.17 mV off the same conversion later in a run, and with them the later ones agree within 5 uV (slow_cold). The planted crossing fault now runs a 10-cycle stage bench (``stage_short``, four conversions, its own row ``function_short`` at tt), which read 2015 mV with the fault against 0.745 mV without (schematic core). A 1 ns maximum step was tried against 0.2 ns on that bench: the residues agreed within 0.3 uV at tt but moved by 138 to 180 uV at slow_cold, and it saved no CPU under load (137 against 148 s at tt), so every transient bench keeps 0.2 ns. A 0.5 ns step was tried later on single fixed-code runs of the extracted core: the residues moved by 40 uV at most at tt and 17 uV at slow_cold, and the runs took a fifth less CPU (136 against 173 CPU-seconds at tt), so the stage and calibration benches now take 0.5 ns.

Pre-landing CI run with the extracted core
   ``.ci/run`` on a fresh clone with an empty HOME, 8 cores, 2026-12-22, with the core's layout key in the models configuration, so that every bench that instantiates navmdac_core simulated its extraction: ``make test`` took 46.9 min and 331.5 CPU-minutes (printed by ``.ci/run``) and ended SIGNOFF FAIL. The planted crossing fault was caught (164 s). Met on the extracted core: function 0.94, 0.94 and 1.39 mV (tt, slow_cold, fast_hot), residue_error and residue_error_cross 1.32, 1.38 and 1.75 mV with codes 1, 6 and 1 (the same code at both temperature ends, 3, 13 and 3 cycles), power 1.07 mW at tt. Two rows failed there. supply_rejection read -999 dB in 22 of 30 samples, which is the psrr bench's operating-point guard, so its level search did not settle on the extraction. startup_time read 999 us at fast_hot and 85 C, where the output common mode ended 105 mV low and the residue 19 mV off. Neither cause was found in this session. The stage benches went back to the schematic core, and both misses, the CI time over its aim and the extracted-core judgement of the residue rows are on the pending list. On the schematic core the startup bench then met its rows at every corner and both temperature ends, 1.90 to 2.30 us and at least 52.5 uA (``signoff sim signoff/navmdac.toml startup --corner tt,slow_cold,fast_hot``, 2026-12-22). The calibration bench at fast_hot on the schematic core kept code 1 in 3 cycles at both temperature ends, with 1.62 mV of residue error and 1.46 mW (``signoff sim signoff/navmdac.toml calibration --corner fast_hot``). The whole configuration was not run again through ``.ci/run`` before the end of the session. The 46.9 minutes came mostly from the calibration bench at slow_cold and at 20 MS/s, whose searches took 20 to 30 minutes of wall time with 16 simulations sharing 8 cores.

Landing CI run of 2026-12-22
   The CI of that submission took 50.0 min and 339.2 CPU-minutes and failed, so it did not land. signoff/navmdac.toml ended SIGNOFF OPEN, with the stage benches on the schematic core. signoff/navmdac_core.toml ended SIGNOFF FAIL on its one row, because the loop bench biased the drawn core from navmdac_bias, which had no layout ("navmdac_bias has no layout yet; met on the schematic"). That is why the bias block is drawn now.

CI runs of 2026-12-23
   ``.ci/run`` on a fresh clone with an empty HOME, 8 cores, with the drawn core and bias in every bench that instantiates them, the restacked channel, the mended psrr search and KLU: ``make test`` took 35.2 min and 239.8 CPU-minutes (printed by ``.ci/run``) and passed. signoff/navmdac.toml ended SIGNOFF OPEN, with only the model, logic and flow rows open, and signoff/navmdac_core.toml SIGNOFF PASS. Summed over the runs of each bench, the calibration bench took about 43 % of the time, the stage bench 23 %, start-up 11 %, the comparator 7 %, supply rejection 5 % and the two loop benches 9 %. The longest path was the calibration bench at slow_cold, which kept code 8 (17 cycles) and code 7 at 85 C (15 cycles), so its two searches (15 and 13 minutes under load) were followed by eight conversion runs. A search cycle cost about 1.5 times a conversion cycle under the same load, which points at the co-simulation.

   The conversions of a code were then put in two runs instead of four, the stage bench's in two as well, and the two configurations were signed off side by side. The second run took 36.8 min and 244.2 CPU-minutes and passed the same way, so the longer runs saved nothing under load. Met there: function 0.62, 0.55 and 0.95 mV (tt, slow_cold, fast_hot), residue_error 0.88, 0.82 and 1.21 mV with codes 1, 8 and 1, residue_error_cross 0.88, 0.87 and 1.21 mV with codes 1, 7 and 1, calibration in 3, 17 and 3 cycles, power 1.09 mW at tt, the stretch row 2.12 mV at 20 MS/s (trim 15, flag high), supply rejection 49.3, 44.4 and 51.3 dB, phase margin 76.3 degrees at worst, start-up within 2.80 us, and the comparator within 20.5 mV (schematic). Both planted faults were caught. CI stays over its aim of 30 minutes and 180 CPU-minutes, and that is on the pending list. The next cuts to try are the co-simulated search and the start-up bench, whose six runs cost about 4.5 CPU-minutes each on the extracted core and bias.

CI time: the cuts after the second run
   The runs below were single decks or single benches at one corner (ngspice on decks that ``signoff sim`` wrote, with other runs sharing the machine, so each pair of figures was taken side by side under the same load; 2026-12-23). The short stage bench at tt took about 38 ms of CPU time an accepted time point, four fifths of it in the devices' model evaluation (ngspice ``rusage``), so the cuts aim at devices and time points.

   - The bias from its schematic. The extracted bias gives each of its 446 units a device of its own (451 devices, against 68 instances with m= in the schematic), about 28 % of the 1,634 devices in the short stage deck. The short stage bench at tt took 101 CPU-seconds with the schematic bias against 126 s with the extracted one, and its figure moved from 0.6157 to 0.6131 mV (four errors within 10 uV). The bias stays drawn, DRC and LVS judge it in signoff/navmdac_core.toml, and its loop bench already used the schematic there. The mismatch and crossing configurations follow CI.
   - A 1 ns maximum step on the stage, calibration and start-up benches (0.5 ns before). The short stage bench took 213 against 236 CPU-seconds at tt with the same figure to 0.1 uV, and 74 against 82 s at slow_cold with the figure moved by 0.6 uV (0.4369 against 0.4375 mV).
   - A 0.5 ns maximum step on the comparator bench (0.2 ns before): 7.7 against 12.3 CPU-seconds for tt sample 1, whose threshold moved by 1 mV, the bisection's resolution; 1 ns took 4.8 s with the same 1 mV move. slow_cold with two samples then gave 3.5 mV.
   - One lead cycle ahead of a fixed-code run's first step (two before). The stage bench at slow_cold gave the same 22 errors to 10 uV and the same figure, 0.5493 mV.

   Tried and not kept: device bypass (``.option bypass=1``) took 12 % less time but moved an error by 0.18 mV; the trapezoidal method took 3 % less on the stage; a relative tolerance of 2e-3 took a further 21 % off the 1 ns run but moved the figure by 41 uV; 10 AC points a decade on the loop bench saved nothing, since its operating points cost most. The start-up bench needs 9.5 Newton iterations an accepted time point against 4.3 on the short stage bench, and without its four kit phase buffers 3.8 (3 us runs at fast_hot and 85 C). With the buffers the 3 us run needed 8.6, and with behavioural sources that follow the rail in their place 8.5, so the buffers themselves are not the cause; the cause was not found. The trapezoidal method gave 6.2 iterations a point and the same settling time there, with the final common mode 1.7 mV apart from the gear method's, and was not taken.

CI run of 2026-12-23 with the cuts
   ``.ci/run`` on a fresh clone of commit b7f9340 with an empty HOME, 8 cores, alone on the machine: it took 22.7 min and 153.5 CPU-minutes (printed by ``.ci/run``) and passed, against 36.8 min and 244.2 CPU-minutes before the cuts. signoff/navmdac.toml ended SIGNOFF OPEN with only the model, logic and flow rows open (its spec check 1198 s, the planted crossing fault 75 s), and signoff/navmdac_core.toml SIGNOFF PASS (spec 450 s). Met there: function 0.61, 0.55 and 0.93 mV (tt, slow_cold, fast_hot), residue_error 0.88, 0.83 and 1.19 mV with codes 1, 8 and 1, residue_error_cross 0.85, 0.89 and 1.19 mV with codes 2, 7 and 1, calibration in 3, 17 and 3 cycles, power 1.07 mW at tt, the stretch row 2.05 mV at 20 MS/s, supply rejection 48.4, 44.5 and 50.2 dB worst of ten, phase margin 76.3 degrees at worst, the common-mode loop 89.9 degrees at worst, start-up within 2.50 us with at least 52.5 uA, and the comparator within 19.5 mV (schematic). Both planted faults were caught.

CI time with the model, logic and flow
   The first CI run with the model, logic and flow benches (fresh clone of commit 82ea0f0, empty HOME, 8 cores, 2026-12-23) passed on both configurations but took 197.0 CPU-minutes in 27.1 minutes, over the 180 CPU-minutes aimed at. The new benches account for about 17 of the 43.5 CPU-minutes added to the previous run: the model bench about 4.2 to 4.5 CPU-minutes a corner when run alone (``/usr/bin/time`` on ``signoff sim``), the flow 81 CPU-seconds, the logic bench 6 and the new fault one short stage run. The rest was contention. The two configurations and the benches' own workers kept about 19 simulations running on 8 cores. The 69 ngspice decks of that run's tt corner (stage, short stage, calibration, model, comparator, psrr, loop and start-up), rerun from their folders with the same options, took 44.2 CPU-minutes eight at a time and 53.1 nineteen at a time, 20 % more, while twelve copies of one deck side by side had taken only 4 % more than one alone. The cuts:

   - ``make signoff`` gives the drawn core's configuration a quarter of the cores and the stage's the rest (2 and 6 on 8), and the calibration bench two simulations at a time (``CALIBRATION_WORKERS=2``), in place of 8, 8 and 4.
   - The gm/ID sweep reads the kit's models once for all seven lengths of a device and corner (12 ngspice runs in place of 84, 44 CPU-seconds in place of about 6 minutes). Every column of the tables is the same to 1e-5 except the drain current below about 20 pA, in the off region, which moved by up to 6 % with the solver's absolute tolerance once seven devices share the gate node.
   - The psrr bench skips the operating point at the end of its search when the search's last point was already the best, which it mostly is. The ten tt samples gave the same rejections to every printed digit (48.43 to 59.52 dB, ``signoff sim signoff/navmdac.toml psrr --corner tt``, extracted core).

CI run of 2026-12-23 with the model, logic and flow
   ``.ci/run`` on a fresh clone of commit d8432ca with an empty HOME, 8 cores, alone on the machine: it passed in 26.9 min and 185.5 CPU-minutes (printed by ``.ci/run``). Both configurations ended SIGNOFF PASS (navmdac spec 1488 s, navmdac_core spec 737 s), and all four planted faults were caught: crossing_swapped and bias_resistor_long by function_short (2,016 mV and 15.56 mV), cal_wrap by logic_bench (5 failures), and top_plate_crossed by LVS. The cuts took the CPU time from 197.0 to 185.5 minutes, still over the 180 aimed at, so ci_time stands in ``signoff/pending`` with that figure. What is left is the simulations' own work: in the tt profile above the calibration bench took 16.2 CPU-minutes (its co-simulated search runs take about twice the time points a cycle of a fixed-code run, 700 against 392), the model bench 6.0, the stage bench 6.5 and the start-up bench 4.8, and each ngspice run spends about 5.7 CPU-seconds reading the kit's models, about 220 runs a CI run. The figures of this run are the datasheet's. The model bench gave 0.34, 0.39 and 0.37 mV, the flow 13.47 ns of setup slack, 0.171 ns of hold slack and no violation, and the logic bench and reset test no failure and no unknown output. Every figure of both configurations repeated the previous run's (fresh clone of 82ea0f0) exactly, as read from both runs' values.csv.

Time points doubled by the logic bridges
   A lead for the CPU time. The first 0.5 us of the tt fixed-code conversion deck took 1,885 accepted time points and 49.9 s. With the co-simulated logic added, held in reset so that none of its outputs moves, it took 3,406 and 91.5 s. With the bridges' delays and edges at 1 ns and 0.3 ns in place of 10 ps and 0.1 ns it still took 3,406. With only the analog-to-digital bridge left and no d_cosim and no output bridge, it took 3,469. So the presence of an XSPICE event-driven bridge alone nearly doubles ngspice's time points around every clock edge in this circuit (ngspice on copies of the decks of the CI run of 82ea0f0, 2026-12-23). The co-simulated search runs are about 26 of the CI's CPU-minutes. The cause inside ngspice and a way round it were not found yet.

Review of the signed-off stage
------------------------------

The runs below were made for the review's findings (design review, R1 to R11) with ``signoff sim`` on the extracted core, the other blocks from their schematics, on a machine shared with other runs, 2026-12-23. CPU times are user plus system from ``/usr/bin/time``.

Full swing (R1)
   The swing bench (``python3 -m navmdac.stage swing``) converts codes 0 to 6 to a residue of +0.76 V and codes 7 to 1 to -0.76 V, alternately, at trim 15 in one run of 16 cycles. Two sources in series with the flash's inputs, in a copy of the stage netlist, move the flash's input by 150 mV each cycle, so every decision sits 40 mV inside its code's region and the amplifier still samples the true input. The first cut placed its inputs on the nominal span and the residues came out at 0.70 V, because the 20 ohm reference sources take 2 % of the span. They are now placed on the span that the ladder sees. At tt the bench gave 1.66 mV and 2.20 to 3.09 mV over three mismatch samples, and at slow_cold 1.48 mV and 1.97 to 2.96 mV, with every residue within 6 mV of +-0.76 V. A run costs about 190 CPU-seconds at slow_cold.

Ladder in CI (R2)
   The ladder bench's time grows with the square of its copies (25 copies 6 CPU-seconds, 50 copies 18, 100 copies 90, on one deck written by the bench), so CI takes 25 ladders a sample, three samples at slow_cold and at fast_hot. That run gave 1.53 to 1.96 mV worst (median 0.82 to 0.98 mV), in 11 CPU-seconds for the six samples. ``make mismatch`` keeps 200 a sample.

Supply rejection at full swing and on the ladder (R3, R4)
   The psrr, loop and noise benches share the amplify state (``bench/amplify.inc``, the ladder in ``bench/dac_ladder.inc``) and one offset search (``bench/amplify_search.inc``). Over the ten locked samples the worst point was at +0.76 V at every corner, 3 to 7 dB below the balanced point: 46.3 dB at tt, 42.1 dB at slow_cold and 45.2 dB at fast_hot, against 49.98, 45.40 and 52.57 dB at balance. The first cut guessed the +-0.76 V offsets with the wrong sign, because topp drives the amplifier's inverting input, and took 14 to 19 operating points a point. The search now starts from the previous code's offset at the same target and looks for the other end only on the open side, about five operating points a point. Each operating point starts from scratch with gmin stepping and takes about a second, and a DC sweep of the offset, fewer gmin steps and ``noopiter`` either cost more or landed on other operating points. The psrr bench went from about 19 to about 50 CPU-seconds a sample. In every locked sample that gave a figure the worst point was at code 0 or 15, so code 7 is judged at balance only.

   With the ladder ahead of the core in the deck, the new draws put the worst output common mode at 25.8 mV from vcm (slow_cold sample 3, code 0). A transient of that sample with the stage's own switched common-mode loop (same devices in the same order, phases from pulse sources, inputs on the DAC levels) ended 64.3 mV low, still creeping 0.07 mV a cycle, with cmc - cmref at -24.7 mV against -25.8 mV in the bench, and -3.5 mV without mismatch. The DC construction therefore misses about 40 mV that the switched loop adds as a charge error on the sense caps. In the first CI run with the shared construction (below), the ladder's devices came after the core's in the deck, and slow_cold sample 1 sat 108.5 mV low at code 0 (76 mV at code 7, 66 mV at code 15), as it had before the review (109 mV), which points to the core drawing its old values again. That offset is the amplifier's own common-mode balance with that sample's mismatch, and the switched loop can only add to it, so it is the circuit's. With the guard at 100 mV the sample voided code 0 and supply_rejection read -999 dB there; at codes 7 and 15 it gave 51.5 dB and more. The common-mode devices (ncp, ncn and their replica nref, single fingers of 2 um) are the likely source, and larger devices the fix, which needs the core redrawn. Until then the guard stays at 150 mV and the item is listed.

   The drawn core's own configuration kept its loop deck (``bench/loop_core.sp``), with DAC levels from sources, until the ladder was drawn, since a configuration of drawn blocks refuses a row on a block without a layout. The new construction with sources in place of the ladder was tried there first, and its operating points fell to source stepping from code 1 up and voided every code after code 0 at tt. With the ladder drawn (below), that configuration runs ``bench/loop.sp`` on the extracted ladder, and loop_core.sp with its second copy of the offset search is gone. On the extracted core and ladder the phase margin was 76.03 and 84.09 deg at tt (76.91 and 84.46 on the old deck), 77.88 and 84.53 deg at slow_cold and 75.21 and 83.92 deg at fast_hot (76.31 and 84.38), with no fallback to source stepping, for 269, 301 and 315 CPU-seconds a corner against 294 at tt and 233 at fast_hot on the old deck (single runs on a shared machine).

Comparator through the real clock buffers and bias (R4)
   The comparator bench now takes its phases from navmdac_phases through kit buffers and navmdac_clkbuf, with the switch gates of the core, the decode and the other comparators on each line, and its bias from navmdac_bias with the other six tails. Over 30 samples it gave 8.5 mV at tt (6.5 mV before), 9.5 mV at slow_cold and 16.5 mV at fast_hot (19.5 mV before). The deck grew from about 80 to about 300 transistors, and a sample from about 5 to 38 CPU-seconds. Runs stopped at 155 ns, where the latch has decided, and a second search narrowed to 16 mV about the first brought it to about 20 CPU-seconds, with the same 30 figures at tt. The calibration strobe, which the stage benches run during conversion, moves the threshold of tt sample 1 from 2.5 mV to 8.5 mV. Extra breakpoints at its edges without the strobe and a relative tolerance of 1e-4 left the figures alone, so the effect is the circuit's, and its cause was not found.

Noise (R6)
   The noise bench runs .noise on the amplify state at codes 1 and 8 (the codes that calibration keeps), integrates the differential output noise from 1 kHz to 10 GHz (converged by 300 MHz), divides by the gain of 4, and adds 2kT/C of the input caps with the capacitance of the corner. It is an estimate, since ngspice has no periodic noise analysis and its devices are silent in transient. The poly resistors gave 10.5 to 16.4 uV, so they do make noise. Results: 179.0 uV at tt (sampling 101.8, amplify state 147.3), 148.0 uV at slow_cold, and 206.2 uV at fast_hot with code 1 (207.2 with code 8), where the sampling noise is 119.0 uV with 698.5 fF a side at 85 C and the amplify state gives 168.4 uV. The own row, at most 200 uV, misses at fast_hot. This is attempt 1 of the row (the design as it stands). Larger input caps would lower the sampling share as 1/sqrt(C), and the amplifier's share needs a lower noise factor in the output stage and the translinear loop.

   Where the amplify state's noise comes from (schematic, fast_hot, code 1, the per-device totals of .noise, which add up to 173.7 uV against 173.6 uV for the whole): the level-shift followers xmfp/xmfn give 30 % of the power, the input devices xmip/xmin 28 %, the followers' current sources 12 %, the pfet and nfet mirror diodes 11 % and 7 %, and the rest 12 %. Switches, ladder and bias are below 2 % together. Channel thermal noise makes 97.6 % of it and flicker noise the rest. The differential output density is flat at about 91 nV/sqrt(Hz) to 10 MHz, and the equivalent noise bandwidth is 58 MHz at fast_hot and 48 MHz at tt. On the schematic the design as it stands gives 210.4 uV at fast_hot (the extracted core 206.2).

   Attempt 2: followers at twice the current. Each follower got a second 3.4/0.35 finger, each side two more 4/0.5 current-source fingers, and the sinks grew from 14 to 21 um, so the followers' share halved. On the schematic the noise fell to 195.8 uV at fast_hot, 169.5 at tt and 140.2 at slow_cold, the phase margin rose by about 1 deg, function_short held (0.694 mV at tt), and the supply current rose by 21 uA. But supply rejection over the ten locked samples fell by 0.5 to 0.6 dB at every corner (46.16 against 46.67 dB at slow_cold, with an instance list equal to the old one so that the draws match), more than the drawn core's 0.06 dB margin at slow_cold, so it was backed out. Mirrors with lower gm (longer devices) gave 202.9 uV and cut the worst rejection to 30.8 dB, since the output devices lose headroom at -0.76 V.

   Attempt 3: input and feedback caps 1.5 times larger (MIM units of 12.06 um, 4 x 300 fF and 300 fF a side), the amplifier unchanged. On the schematic: 194.2 uV at fast_hot (sampling 97.3, amplify state 168.0, code 8 the worse), 168.0 at tt and 138.5 at slow_cold. With the same draws the worst rejection moved from 46.67 to 46.74 dB at slow_cold, phase margin rose to 81.5 and 79.9 deg at slow_cold and fast_hot, function_short fell to 0.566 mV at tt, and the calibration bench kept code 1 at tt and fast_hot and code 5 at slow_cold, and every row met at its own corners (1.094 mV at tt and 20 MS/s; slow_cold, outside that row's corners, read 7.67 mV at 20 MS/s). Units of 1.25 times gave 200.7 uV, just short. The next stage in the bench stays at 4 x 200 fF, the plan's 0.8 pF: its sampling noise reaches this stage's input divided by the gain of 4, so a pipeline need not scale it up. With a next stage of equal size (1.6 pF in the amplify-state decks) the noise bench gave 174.6 uV at fast_hot, and the settling with that load was not run. The drawn core's capacitor array was drawn for 9.85 um units, and with 12.06 um units it failed DRC and LVS, so attempt 3 needs the array redrawn before it counts on the extracted core.

   Capacitor array drawn at fixed pitches. The array's pitches (12.5 and 14.5 um) were set for 9.85 um units, so at 12.06 um neighbouring units overlapped: DRC found capm, met3 and via3 errors, the merged plates gave 6 caps in the layout against 8 in the schematic, the noise bench found no input caps and the short stage bench read 1,655 mV. The pitches are now the unit plus the old gaps (2.65 um across columns, 4.65 um across rows), and the middle gap is placed first, over the channel, with the array built from it. The core grew from 282.8 x 69.4 um (19,622 um2) to 298.2 x 78.2 um (23,332 um2). On the redrawn extracted core (``signoff run signoff/navmdac_core.toml`` and ``signoff sim`` of the noise and short stage benches, machine shared, 2026-12-24): DRC clean, LVS match, phase margin 78.44 deg worst (fast_hot, 0.5 pF; 76.31 before), noise 163.3, 135.0 and 188.9 uV at tt, slow_cold and fast_hot (179.0, 148.0 and 207.2 before), and function_short 0.529 mV at tt (0.632). The drawn core's loop runs took about 15 % more CPU.

   But the redrawn core's extraction lists its devices in another order, so every mismatch sample draws anew, and supply rejection over the ten locked samples then missed: 37.39 dB at slow_cold (sample 10, code 15, +0.76 V), 42.12 dB at tt and 38.63 dB at fast_hot (sample 8), against 40.06, 44.1 and 41.1 dB on the committed core. The ten values spread about as before (medians near 49 dB, sigma 5.7 to 6.1 dB), and on the schematic with unchanged draws attempt 3 moved the worst sample by +0.07 dB, so the caps are not what lowered it. The row's worst of ten sits about 1.6 sigma below the median, and the committed core passes it with 0.06 dB to spare on its own draws, so supply rejection over mismatch, not noise, is the design's weaker figure. Attempt 3 was reverted (its layout change stays, since at 9.85 um units it draws the same array as before), and the noise row stays missed after three attempts. Raising the worst-case supply rejection comes before the caps can grow.

Matched pairs in common centroid (R5)
   A first cut of the drawing code read the model bins from the kit (both ends of a bin count and the last match in the file wins, so 2, 3 and 5 um pfets and 1, 3 and 5 um lvt nfets fall in the lower bin), folded odd pairs once more where the bin allows, and mirrored the diffusion breaks of equal pairs. It drew the input quad as two ABBA strips in 1.7 um fingers, mbp/mbn AABBBBAA and eight other pairs with one centroid, and left four one-finger pairs side by side (ncp/ncn, pmp/pmn, pdp/pdn and pcp/pcn, nekp/nekn), since splitting them moves whole mirror families into another bin. DRC and LVS passed, and the phase margin (76.83 and 84.41 deg at tt), the short stage bench (0.596 mV), start-up and the core's area (19,865 um2) moved little. Splitting the common-mode devices and their replica into 1 um fingers made five of ten psrr samples at slow_cold lose their operating point, and single 2 um fingers mended it (43.13 dB). But on that extraction 128 operating points of the psrr bench fell back to source stepping, which cost 2.2 times the CPU time, and with the full-swing psrr on top CI could not stay within its time. The cut was not committed then.

   Brought onto the capacitor array drawn at fixed pitches, the same cut was geometrically identical to the first, with DRC and LVS clean. Its extraction did not reproduce the 2.2 times: the psrr bench cost 1.07 times the main extraction's before the search change below and the same after it, with 27 fallbacks to source stepping at slow_cold. Printing each step of the search by hand (with signoff's own ``.spiceinit``, so that the draws match) showed where they came from. The search's 50 mV end and the false-position steps after it (-23 and -10 mV) put the outputs in the rails, where operating points settled with cmc and cmref 0.6 to 0.85 V below ground, the false solution above, and nearby points fell back to source stepping. The search now tries an end 3 mV from its start before the 50 mV one. On the main extraction that moved the ten slow_cold figures by 0.043 dB at most and cut the bench's CPU time by 11 %, and on the common-centroid extraction it cut the fallbacks to 21. The rest come near balance, where each ``op`` and the ``ac`` start from scratch, and the control language cannot start a point from the previous solution. The 0.2 V floor on bcmref (below) made another false state in that extraction (both outputs near 0.09 V, -809 mV common mode, cmc held at the floor), and a -0.3 V floor made source stepping itself fail, so no floor was kept. Larger ``itl1`` and ``itl2`` voided a point, and ``noopiter`` changed nothing. With the new search the cut gave 40.23 dB at slow_cold and 40.03 dB at fast_hot over the locked samples, phase margin 76.83 and 84.41 deg at tt, noise 179.5 uV at tt and function_short 0.620 mV, and it was committed with the five pairs of one finger a side still drawn AB.

   The amplifier's resizing below (common-mode balance over thirty draws) gives those five pairs two or more fingers a side of their own size, so every pair of the amplifier is now drawn with one centroid (as drawn with the followers of noise attempt 5 below):

   .. list-table::
      :header-rows: 1

      * - Pairs
        - Order
        - Finger width (um)
      * - mip/min, nep/nen, nkp/nkn, nekp/nekn, pmp/pmn, pckp/pckn, pcp/pcn, pdp/pdn, pdkp/pdkn
        - ABBA
        - 1.7, 2, 4.25, 3.4, 4, 6, 6, 6, 6
      * - mfp/mfn, pfp/pfn, ncp/ncn, nop/non, pkp/pkn, pop/pon
        - AABBBBAA
        - 1.7, 4, 2, 2, 7.5, 6
      * - mbp/mbn
        - AABBABBABBAA
        - 3.5

   The first cut split the input quad and the nfet mirror nep/nop into fingers of half their schematic width, all of each loop together, so that no pair spanned two model bins, but the extracted fingers then sat in another bin than the schematic's single devices. The schematic now lists those fingers (two of 1.7/0.35 for each quad device, two of 2/0.5 for nep and four for each nop side), which draws the same layout to the polygon and gives the same extraction, and the drawing code no longer splits groups. The common-mode devices' replica nref sits in a strip of its own beside their centroid, so R5 stays listed for it. The bin numbers quoted in these notes are those of the kit's typical model files under libs.ref, which the drawing code reads; the decks' combined model file numbers the same devices differently (a 3.4 um lvt finger is its bin 22).

Larger common-mode devices (R3), an attempt not committed
   On the first common-centroid cut above, ncp, ncn and their replica nref each became two fingers of 2 um (w=2 l=0.5 lvt, the old device's bin, twice the area), drawn as one ABCCBA strip with the three centroids at one point, and the amplify-state guard went back to 100 mV. Every change to the core's device list draws each mismatch sample anew, so slow_cold sample 1 then sat 11 to 15 mV high instead of 108.5 mV low, which is another draw and proves nothing about the fix. The psrr bench at slow_cold no longer found its operating points: samples 1 and 2 fell through source stepping to ngspice's transient operating point and gave -999 dB points, and no run of the ten samples finished. One cause was found in the construction. The refresh plates' source (bcmref in ``bench/amplify.inc``) has no floor, and a solution with cmc and cmref at -0.6 to -0.88 V turns on the ph1 refresh switch through its body and holds itself there (1.8 to 85 uA in the refresh inductor). A floor of 0.2 V removed that solution in the sample where it was seen, but whole runs still lost points (one at -849 mV common mode), with the input quad split or not, so the trigger was not found. The main extraction finds every point by gmin stepping. An estimate also puts the common-mode devices' own threshold mismatch at about 5.5 mV sigma, too little for 108.5 mV, so the likelier source is the output stage's quiescent-current mismatch, which at code 0 exceeds the range of the common-mode devices. A sweep of that sample's thresholds on the main extraction would decide it; it was not run. Nothing was committed, and cm_guard and matched_pairs stay on ``signoff/pending``. The pairs still drawn side by side cannot be split without leaving their bin: nekp/nekn (3.4 um lvt fingers, bin 29, 1.7 um is bin 45), pmp/pmn (4 um pfet, bin 24, 2 um is bin 42), pcp/pcn and pdp/pdn (6 um pfet, bin 15, 3 um is bin 33).

Supply rejection over mismatch, an analysis
   Supply rejection passes on the committed extracted core with 0.06 dB to spare, and a redraw that reshuffled the draws missed it (noise, attempt 3), so we traced it on the schematic (slow_cold sample 6, code 15, -0.76 V, 46.67 dB, the schematic's worst of ten) by putting each group of supply connections behind its own 0 V source and driving one at a time at 1 MHz. The hand-built deck gave the bench's figure exactly. The supply enters as a common-mode current through the amplifier's pfets. The largest paths are the pull-ups and the mirror that feeds the pull-downs, both gated by dp and dn, which follow vdd to only 0.94, and then the sources gated by ibp. Mismatch between the halves turns a few percent of that current into a difference. These terms are 5 to 25 times the result and cancel in part, so the figure follows the draw, which explains the spread of about 5.7 dB. The bias block, the ladder, the switches and the common-mode loop give under 4 % each, and the loop gain at 1 MHz is 34.3 dB. Twice the area for the pfet mirrors and pull-ups, the nfet mirrors and the common-mode devices, and four times for the pfet source unit (8/1), with the device list unchanged, raised the worst of ten from 46.67 to 49.36 dB at slow_cold and from 46.70 to 49.12 dB at fast_hot, for about 8 deg of phase margin (71.3 and 69.3 deg) and 1.3 uV of noise (``signoff sim`` with ``--schematic``). It was not drawn. The schematic's worst of ten sits 6.6 dB above the extracted core's on other draws, and that gap was not examined, so a fix must be judged on the extracted core.

Common-mode balance and supply rejection over thirty draws (R3, R5)
   The locked rows see ten draws a corner, and every change to the core's device list draws them anew, so a fix judged on them alone is a lottery. We judged the amplifier's variants on the schematic over thirty draws at slow_cold (``signoff sim signoff/navmdac.toml psrr --corner slow_cold --schematic --samples 10`` with ``--seed`` 1, 2 and 3, or the default seed and 2 and 3 for the design as it was), reading the worst rejection of each draw and the output common mode at code 0. On the extraction as it was, thirty draws at slow_cold (the locked ten and seeds 2 and 3) gave a median of 49.5 dB, a sigma of 4.8 dB and a worst of 36.5 dB (seed 3), so that core missed the row on one of three draws of ten.

   .. list-table::
      :header-rows: 1

      * - Variant (schematic, slow_cold, 30 draws)
        - Common mode at code 0, sigma and worst (mV)
        - Rejection median, sigma and worst (dB)
      * - design as it was
        - 43.3, -237 (one draw voided by the 150 mV guard)
        - 49.9, 3.0, 44.2
      * - common-mode devices and their replica doubled (F)
        - 23.7, -74
        - 48.8, 4.2, 41.0
      * - common-mode devices at twice the current, pull-downs at three quarters (B)
        - 9.4, -23
        - 48.3, 5.5, 35.6
      * - common-mode devices and pull-up sources at twice the current (C)
        - 14.0, -39
        - 48.3, 5.0, 37.3
      * - pfet mirror family and pull-down cascodes doubled (G)
        - 19.6, -39
        - 53.4, 4.8, 37.3
      * - G and F together (H)
        - 14.5, -27
        - 54.3, 3.8, 44.2
      * - G and C together (K)
        - 7.1, -13
        - 49.6, 3.6, 43.2

   The output common mode at code 0 is set by how far the common-mode devices must move from their replica to balance the pull-ups against the pull-downs, and at code 0, where every current is lowest, the committed devices (12 µA at code 15) run out of range in some draws. Doubling their current (B, C, K) cut the spread by three to six times, and doubling the pfet mirrors (G) halved it, since their mismatch feeds the pull-downs. The pfet mirror family in two fingers of today's size keeps every current and ratio and lowers their overdrive, which gave the best rejection at slow_cold. At fast_hot over thirty draws H gave a median of 50.5 dB and a worst of 37.8 dB against 51.9 and 40.7 dB for the design as it was, and on its extraction one tt draw lost its operating points at code 15: the output difference jumps by about 100 mV across the top plates' offset, so no point lies within the guard's 50 mV (retries at offsets 0.5 and 1 µV to either side landed on the same two states). H was not kept.

   K, committed and then given the followers of noise attempt 5 (below), puts the pfet mirrors pdp, pcp and their pull-ups pop in two and four fingers of 6/0.35, the pull-down cascodes nekp in two of 3.4/0.35, the pull-up sources pmp in two of 4/0.5 (24 µA at code 15, 12 before) and the common-mode devices ncp in four of 2/0.5 against a replica nref of two (24 µA, 12 before), so that every matched pair of the amplifier has two or more equal fingers a side and no device leaves its model bin. The quiescent current of each output branch rises from 60 to 72 µA at code 15. With every pair drawn in common centroid, the extracted core gave on the locked draws: supply rejection 47.39 dB at tt, 43.09 dB at slow_cold and 45.05 dB at fast_hot, with the common-mode guard back at 100 mV and every output common mode within 33 mV of vcm; phase margin of the drawn core 73.35 deg worst (fast_hot, 0.5 pF); function_short 0.681 mV at tt; noise 210.46 uV at fast_hot (``signoff sim`` of each bench, 2026-12-24). The models configuration's loop gave 73.31 deg worst (fast_hot, 0.5 pF) and a common-mode margin of 88.40 deg. Design review R3 is closed by it, and R5 but for the replica's place.

   Noise, attempt 4: the input and feedback caps of attempt 3 on K. DRC and LVS passed (core 23,716 um2), and the slow_cold samples gave 46.29 dB worst over seven, but at fast_hot two samples and at tt one lost their operating points (-999 dB points at code 15 and at code 0, -0.76 V), and fast_hot sample 1 read 40.18 dB. It was stopped there and not kept, and its noise was not measured. With K alone the noise row read 210.46 uV at fast_hot.


Amplify state in one operating point (R3, R11)
   The psrr and loop benches searched the top plates' offset for the output difference at its target, about five operating points a point, each from scratch, and on some extractions the search landed between two states or in the rails (noise attempts 4 and 5 below lost most of their points that way). The top plates now follow the output difference's error a thousand times over through a bounded loop (``bench/amplify.inc``: 0.05 tanh(1000 e) a plate), closed at DC only, since the plates reach it through their 1 GH inductors, which are open from 1 kHz up. One operating point then puts the outputs within a few microvolts of the target (``bench/amplify_point.inc``). Without the bound, Newton settled at ±0.76 V with the plates tens of volts apart. The noise bench keeps the default solver, on which the closed loop found no operating point at all (the plates at the bound, common mode -298 mV), so it opens the loop and keeps the offset search (``bench/amplify_search.inc``); both share one guard file. On the committed extraction the new construction gave 43.08, 47.44 and 44.75 dB at slow_cold, tt and fast_hot against 43.09, 47.39 and 45.05 dB from the search (CI run of 6bc2569), the differences being the search's 5 mV window at ±0.76 V, and the noise bench the same 182.31 and 210.46 uV. A psrr corner took about 187 CPU-seconds instead of about 420, and with one operating point a point the bench now judges code 7 at ±0.76 V too.

   Noise, attempt 5: the followers at twice the input devices' current in twice their width (four 1.7/0.35 fingers and four 4/0.5 sources a side, sinks from 14 to 21 um), as in attempt 2, on the resized amplifier and with the new construction. On the extracted core: noise 169.24, 140.80 and 195.41 uV at tt, slow_cold and fast_hot, so the row is met; supply rejection over the locked draws 43.70, 45.33 and 40.11 dB (fast_hot sample 1, code 15, -0.76 V), output common mode within 11.5 mV; drawn core's phase margin 74.60 deg worst (``signoff sim`` of each bench, 2026-12-24). With the offset search the same extraction lost most psrr points, which is what moved the benches to the construction above. The supply current rises by about 48 uA. Over thirty schematic draws at fast_hot supply rejection has a median of 50.7 dB, a sigma of 5.6 dB and a worst of 37.2 dB (two draws under 40 dB), against 51.9, 4.8 and 40.7 dB for the design before the resizing (which did not judge code 7 at ±0.76 V), so the locked row passes at fast_hot with 0.11 dB to spare and another draw of ten would miss it about one time in two. That margin is the design's weakest, and raising supply rejection at fast_hot is the next work on the amplifier.

Search runs at the XSPICE truncation tolerance (R11)
   ngspice cuts trtol from 7 to 1 for the whole circuit as soon as a deck holds an A device, and says so in the log ("Reducing trtol to 1 for xspice 'A' devices"). That is why the co-simulated search runs took about twice the time points of the fixed-code runs (design notes, time points doubled by the logic bridges). ``set xtrtol=7`` gives back the default. The search runs' raw files shrank by 43 to 44 % at tt and slow_cold, and the calibration bench kept the same codes in the same cycles with the same figures to the microvolt (tt: code 1 in 3 cycles, code 2 at the far end, 0.8801 and 0.8545 mV; slow_cold: code 8 in 17 cycles, code 7 at the far end, 0.8331 and 0.8881 mV).

CI time with the review's benches
   The review's benches add about 26 CPU-minutes for the comparator through the real blocks, 18 for the psrr bench at full swing and about 7 for the loop on the ladder (the single-bench runs above), about 20 for the nine swing runs, 6 for model_fit with its fault, and under one for the ladder and noise benches. The search runs at xtrtol 7 took back about a third of the calibration bench. The first CI run with all of them (fresh clone of dd3dc32, empty HOME, 8 cores, alone on the machine, 2026-12-23) took 30.4 minutes and 204.5 CPU-minutes, printed by ``.ci/run``, and failed: supply_rejection read -999 dB in slow_cold sample 1 at code 0, the common-mode guard above. With the guard at 150 mV and the stage's configuration on all 8 cores (fresh clone of b7f2504), CI passed with SIGNOFF OPEN on navmdac (only the noise row open) and SIGNOFF PASS on navmdac_core, but took 32.6 minutes and 243.7 CPU-minutes: about 13 simulations on 8 cores cost more than the idle cores saved, so the Makefile went back to 2 and 6. The run of record (fresh clone of 148411e, the same code as b7f2504 with the Makefile back to 2 and 6) passed with the same figures and verdicts in 34.0 minutes and 231.6 CPU-minutes. Between two runs of the same Makefile setting the CPU time thus moved by 27 minutes, so a single run is a loose measure of a cut. The planted faults were caught in both runs: crossing_swapped by function_short (2,016 mV), bias_resistor_long by model_gain (3.335 at slow_cold), cal_wrap by logic_bench (5 failures) and top_plate_crossed by LVS. The figures of both runs were the same except supply_rejection, whose worst point in the passing run is 40.06 dB (slow_cold sample 10, code 15, +0.76 V), a margin of 0.06 dB.

   CI is now over its 30 minutes and its 180 CPU-minutes, and at about 205 CPU-minutes it cannot end within 100 minutes on 2 cores (102 minutes with both cores busy throughout), which leaves little of CI's 120 minutes on such a machine. It was not run under ``taskset -c 0,1``. Below four cores the Makefile now runs the two configurations one after the other, each on every core. The largest costs are the calibration bench (about 42 minutes of run time summed over its four runs), the comparator's 90 samples (31), psrr (21), the swing bench (21), the drawn core's loop deck (20, three times the new construction's loop runs) and the stage bench (19). ci_time stays on ``signoff/pending``.

Trapezoidal integration and shorter comparator searches (R11)
   The transient benches of the stage (stage, swing, calibration, model, stage_short) and the start-up bench ran by the gear method. Against fine-step references (gear at reltol 1e-4 with 0.2 ns steps, the same decks otherwise, run with the sign-off's own ngspice set-up), trap at 1 ns is at least as close and takes fewer Newton iterations. Eight calibration conversions at tt and code 1: trap within 6 uV of the reference, gear up to 31 uV off, with 23 % fewer iterations. Eleven stage conversions at fast_hot: trap 85 uV off, gear 100 uV off, 25 % fewer iterations and time points. Eight conversions at 20 MS/s and code 15 (tt): trap 59 uV off and gear 242 uV off, since gear's damping read the unsettled residues as more settled; the worst error there is 2.30 mV by the reference, 2.27 mV by trap and 2.09 mV by gear, and trap at the fine step agreed with the reference to 15 uV. The start-up run at slow_cold and -40 C: same settling time, final common mode 98 uV off by trap and 243 uV by gear, a fifth less CPU. Trap at 2 ns saved only 6 % more and moved residues by a further 10 uV, so the step stays at 1 ns. Over the stage bench at slow_cold trap gave 0.5473 mV against 0.5493, and at fast_hot 0.9406 against 0.9267; the calibration bench at tt kept the same codes, cycles and flags (0.9060 against 0.8801 mV, 20 MS/s 2.2345 against 2.0486 mV). All decks now take trap (``METHOD`` in ``navmdac/decks.py``).

   The comparator bench's second search, from above about the first threshold, took four trials over 16 mV. In all 90 samples of the CI run of 148411e the two thresholds met within the 1 mV step (from above always read 0.5 mV higher, the bisection's own midpoint), so it now takes two trials over 4 mV, at the same 1 mV step, and falls back to the 256 mV search as before if its decisions all go one way. Two tt samples gave the same thresholds to the microvolt with 8 trials instead of 10, for a fifth less CPU.

   Tried and not kept: ``noopiter`` on the psrr and loop decks gave the same figures for 5 to 7 % less time, too little to prove on every sample; ``gminsteps=10`` voided points; the loop bench's new construction with DAC sources in the drawn core's configuration gave the same margins at tt (76.91 and 84.46 deg) but cost 1.7 times the old deck, since its operating points need true gmin stepping. Each psrr operating point first fails plain Newton and dynamic gmin stepping before true gmin stepping finds it. A stage run spends about 12 s of its CPU expanding the kit's subcircuits, which no deck option changed.

   Runs outside the sign-off's environment differ: ``signoff`` writes its own ``.spiceinit`` (``SPICE_USERINIT_DIR``), and the same psrr deck run by hand without it drew other mismatch values (slow_cold sample 1 at -8.6 mV common mode instead of -108.5 mV). The comparisons above ran with that set-up, except the eight tt conversions and the 2 ns run, which are nominal decks whose gear run by hand matched the CI run's raw file to 0.1 uV.

CI runs of 2026-12-24
   With the trapezoidal method and the shorter comparator search, a fresh clone of c08bc28 under ``taskset -c 0,1`` (nproc 2, empty HOME, the other six cores carrying other runs) passed in 86.9 minutes and 171.5 CPU-minutes, as printed by ``.ci/run``: navmdac_core SIGNOFF PASS in about 8 minutes, then navmdac SIGNOFF OPEN with only the noise row open, every planted fault caught. A fresh clone of 8db2c69 (the same benches, with notes and the array's pitches drawn from the unit, which gives the same layout) on 8 cores, alone on the machine, passed in 24.7 minutes and 170.2 CPU-minutes with the same verdicts, against 34.0 and 231.6 for the run of 148411e. The faults were caught as before: crossing_swapped by function_short (2,016 mV), bias_resistor_long by model_gain (3.335 at slow_cold), cal_wrap by logic_bench (5 failures) and top_plate_crossed by LVS. Every figure moved by no more than the method change above: function 0.632, 0.547 and 0.941 mV, residue_error 0.906, 0.839 and 1.205 mV, 20 MS/s 2.2345 mV, model_agreement 0.345 mV worst, and the comparator, psrr, loop, noise, ladder and start-up figures as before to the stated digits. Those two runs were within every aim (30 minutes and 180 CPU-minutes on 8 cores, 100 minutes on 2 cores), the 8-core one with about 10 CPU-minutes to spare, less than the 27 minutes by which two runs of the same code once differed. A second run on 8 cores (fresh clone of 4c4baa6, which changed only documents after 8db2c69) shared the machine with two other ngspice runs and took 29.5 minutes and 182.9 CPU-minutes, with the same verdicts and figures: with eleven simulations on eight cores each one costs more CPU, so the CPU aim holds only while CI has the machine to itself, as it does when a submission lands. A third run (fresh clone of 040a602, notes only after 4c4baa6), alone on the machine, took 28.2 minutes and 192.2 CPU-minutes, again with identical figures and verdicts. Between two lone runs of the same benches the CPU time thus moved by 22 minutes, and the aim of 180 is met by some runs only, so ci_time is back on ``signoff/pending``. On 8 cores the Makefile runs up to nine simulations at once (the core's two, the stage's six and the calibration bench's second), where the 2-core run, with at most three on two cores, took 171.5. Fewer simulations at once on 8 cores is the next thing to measure, over several runs, since one run cannot show a cut smaller than that spread.


CI runs with no more simulations than cores
   signoff counts a command bench as one job, and the stage, calibration, swing and model benches ran two simulations each, so on 8 cores the old split (the core's configuration on 2 jobs, the stage's on 6) reached 14 and 15 simulations at once for minutes at a time, read from the run folders of the CI run of 040a602. The command benches now take their simulation count from ``BENCH_WORKERS``, which the Makefile sets to 1, and the drawn core's configuration runs on one job beside the stage's on the rest, so there are never more simulations than cores. A fresh clone of 6bc2569 (empty HOME, 8 cores, alone) then passed in 21.9 minutes and 150.2 CPU-minutes, against 24.7 to 29.2 minutes and 170.2 to 197.8 CPU-minutes for four runs of the old split, with navmdac SIGNOFF OPEN (only the noise row open), navmdac_core SIGNOFF PASS and the four planted faults caught. The same commit under ``taskset -c 0,1`` (nproc 2), with the other cores partly busy, passed in 70.3 minutes and 137.8 CPU-minutes.

   In the run of record calibration keeps code 2 at tt, 7 at slow_cold and 1 at fast_hot (cross-temperature codes 2, 9 and 1), where it kept 1, 8 and 1 before the resizing. The noise bench still runs codes 1 and 8, so the row is not yet judged at the codes kept at tt and slow_cold, and that is listed.

   The run of record, a fresh clone of 67c5128 (the followers of noise attempt 5 and the amplify state in one operating point), alone on 8 cores, ended SIGNOFF PASS on both configurations, with every planted fault caught (crossing_swapped by function_short, bias_resistor_long by model_gain, cal_wrap by logic_bench, top_plate_crossed by LVS), but took 33.7 minutes and 192.0 CPU-minutes. Summed from the run folders, the drawn core's loop bench took 59.6 minutes of simulation against 23.0 in the run of 6bc2569, and the models configuration's loop 11.3 against 5.1, since each of their operating points now fails dynamic gmin stepping and needs true gmin stepping; the psrr bench fell only from 16.3 to 14.9 minutes, since it now judges nine points a code set instead of seven. A second run of the same code (fresh clone of 197b4d1, documents and one comment changed) again ended SIGNOFF PASS on both configurations with every fault caught, but took 39.8 minutes and 237.3 CPU-minutes, with every bench 30 to 40 % slower than in the run of 67c5128 (the calibration bench 44.9 against 32.8 minutes of simulation, the stage bench 23.4 against 16.6), so the machine's own speed moves a run by more than the schedule's cut. The CI time is back on ``signoff/pending``. A weaker plate loop (a gain of 100 in place of 1000) is the first thing to try for the loop bench's operating points.

Unit transistors merged, and the first CI run with the drawn blocks
   Magic lists every unit transistor of the bias (446) and every 5 um finger of the resized clock buffers (275 devices) and decode (302) as a device of its own, where the schematics have them as instances with m= or nf. ``python3 -m navmdac.units`` merges each set of parallel devices with the same model, size and nodes into one instance with m=, with each diffusion's area and perimeter the mean over its units, and keeps every extracted capacitor. The merged netlists pass LVS against the schematics (bias: 69 devices) and both configurations name them in signoff's extracted key. The drawn core's loop bench at tt took 293 CPU-seconds with the bias merged against 684 with its units apart, with the same margins to 0.01 degree (``signoff sim`` of both, side by side). The merged sets draw the mismatch of one unit each, as the schematic's sets with m= do, which is too wide by the square root of the count (bench failures, above).

   The first CI run with every drawn block extracted (fresh clone of c551dac, 8 cores, 2026-12-25) had the bias merged but the clock buffers' and decode's fingers apart. It was stopped after 75 minutes: the six start-up runs had each taken 14 to 27 minutes, and the loop and psrr benches had read -999 (above, bench failures). The drawn core's configuration had ended SIGNOFF PASS. What it had measured by then on the models configuration: function 0.706, 0.711 and 0.921 mV at tt, slow_cold and fast_hot; the calibration bench kept 3, 10 and 1 (2, 10 and 1 at the far end) with every flag low, 1.12, 1.14 and 1.35 mV of residue error and 1.83 mW at tt; the comparator's threshold error over its 30 samples 19.0, 17.0 and 23.0 mV worst. With the fingers merged, a start-up run at tt and -40 C took 166 CPU-seconds (``signoff sim``).

CI run of record of 2026-12-25
   A fresh clone of d28becd, empty HOME, 8 cores, alone on the machine, passed in 61.6 minutes and 398.2 CPU-minutes, as printed by ``.ci/run``: navmdac SIGNOFF PASS (spec 3510 s) and navmdac_core SIGNOFF PASS, with every planted fault caught. It is the first run with every drawn block extracted in every bench and with the calibration bench's three mismatch samples, which start after the locked rows and set the run's end. The per-bench CPU time was not summed. The start-up runs at 85 C took over 12 minutes each. The figures are those of the README and the datasheet, generated from this run.

CI run of 0bb64c2
   A fresh clone of 0bb64c2 (the calibration's documents, the code sweep and the datasheet's table of blocks), empty HOME, 8 cores, alone on the machine, passed in 55.5 minutes and 339.4 CPU-minutes, as printed by ``.ci/run``: navmdac SIGNOFF PASS (spec 3095 s) and navmdac_core SIGNOFF PASS, with every planted fault caught. Its tables, generated by ``navmdac.datasheet`` into a scratch folder, are the same as those of the run of record to the last digit, since no netlist or bench changed; the datasheet keeps the tables of the run of record. No cut was made between the two runs: the netlists and benches are the same, and the 6.1 minutes less were not traced. A second fresh clone, of c0e723f (the same plus a smaller reader in the code sweep's table and the datasheet generator), run with ``CI=true``, passed in 57.5 minutes and 354.0 CPU-minutes with both configurations SIGNOFF PASS and every planted fault caught (navmdac spec 3221 s), and its tables were again the same as those of the run of record.

CI run of 34b7151, stopped
   A fresh clone of 34b7151 (the second stage as the calibration load, strobe at p2 + 15.35 ns), empty HOME, 8 cores, alone on the machine, was stopped after 81 minutes, when slow_cold mismatch sample 2 had missed residue_error_mismatch (attempt 2, rows and their attempts). By then navmdac_core had ended SIGNOFF PASS with its planted fault caught. Read from the run's folders, the calibration rows at tt, slow_cold and fast_hot were met, as were function (0.70, 0.71 and 0.92 mV), function_swing with its samples (at most 4.68 mV), the comparator's samples (at most 17 mV at fast_hot) and the model, logic, flow and ladder benches. The psrr, loop, start-up, noise and short stage benches' figures were not read. The stretch row read 24.89 mV at 20 MS/s (trim 15, flag high). The calibration bench's three sample runs had started about 39 minutes in, each with its own search, the search at the far end and the conversions at both codes one simulation at a time, and had about 40 minutes left, so a whole run would take about two hours. The whole CI was not run on the commit after it (3568ff1), whose strobe was checked with the calibration bench alone. Since the samples start last and set the run's end, each of them now runs its two searches, and then its conversions, two simulations at a time (``navmdac.calibration.workers``), as the samples of attempt 3 did under ``signoff sim``. With six more runs of about 1.7 GB each at that point of a run, the machine's 23 GB still held them in those runs. No whole run has measured the cut.

CI run of dfe6044
   A fresh clone of dfe6044, empty HOME, 8 cores, took 155.2 minutes and 1118.5 CPU-minutes (printed by ``.ci/run``). Scratch ngspice runs went on beside it for most of its length, two at a time at most, so its wall time reads long by an unmeasured share. navmdac_core ended SIGNOFF PASS. navmdac ended SIGNOFF FAIL with 32 of 33 spec items passed: every row was met, and the one failure was the pending row residue_error_far_mismatch, under which nothing failed. The row is off the list. The calibration bench set the end. Its four mismatch samples at slow_cold started 63 minutes in and ended about 95 minutes later, each running two searches and then up to eight conversion runs, two at a time.

CI time after the run of dfe6044
   The automatic CI of 3885ce4 stopped at its 120 minutes. Summed from the run folders of the run of dfe6044, the calibration bench's simulations took about 1,135 minutes of run time, 805 of them in its 58 conversion runs and 305 in its 15 searches, against about 285 for every other bench together. Each cycle of a run with the second stage costs about 40 CPU-seconds alone on the machine, three quarters of it in the transistors' loads, and each run's operating point, which with the common-mode loop's initial conditions needs true gmin stepping, another 75. With every row of the bench at 16 conversions a code and temperature, the mismatch samples alone come to about 400 CPU-minutes and the whole to about 1,000, over what 8 cores give in 120 minutes. The samples also start last, 53 to 61 minutes into that run, once signoff has started every run of the locked rows, and up to 13 simulations then shared the 8 cores.

   Measured on that run's decks and not kept (scratch runs, 2026-12-26): parallel fingers of the core, ladder and comparators merged (774 transistor lines of the cells to 557) cut a run's transient by 5 %; ``noopiter`` saved 7 % of an operating point; ``bypass=1`` took 10 % more iterations for 11 % less load time; ``reltol=5e-3`` flipped one of the flash's decisions near its threshold (the input at -390 mV, 2 mV from it), which took slow_cold's residue error from 5.52 to 6.68 mV, since the figure depends on which side of a threshold the bench's edge inputs fall. The start-up bench's runs at 85 C take 15 to 21 minutes against 2 at -40 C, with 16 Newton iterations a time point against 3.4, and the cause was not found.

   Kept: each code's sixteen conversions at a temperature run in one simulation, which saves an operating point and a lead cycle a code, and every case of the calibration bench runs two simulations at a time. The stage decks take ``reltol=2e-3``: the sixteen conversions at slow_cold and code 8 of that run moved by 44 uV at most, every decision of the flash stayed, and the residue error went from 5.5185 to 5.5208 mV, while a two-cycle deck took 24 % fewer Newton iterations and 28 % fewer time points. residue_error_far is judged at slow_cold only, where the far end is the hotter one and a code found cold meets a slower amplifier. At tt and fast_hot the far end is -40 C, and in the run of dfe6044 each code converted there read 0.46 to 0.76 mV below the same code at the corner's own temperature, where residue_error and residue_error_cross judge both codes (from the printed tables). Those runs are ``make far-cold`` now, listed as far_cold on ``signoff/pending``.

   A fresh clone with those changes (42f440d, empty HOME, 8 cores) was stopped 62 minutes into its sign-off. By then the calibration bench had finished every corner without mismatch with the codes of the run of dfe6044 (5 and 4 at tt, 8 and 12 at slow_cold, 2 and 1 at fast_hot, 15 with the flag high at 20 MS/s), and its figures had moved by 0.09 mV at most: residue_error 3.33, 5.52 and 3.16 mV, residue_error_cross 4.07, 3.27 and 4.07 mV, residue_error_far 5.91 mV at slow_cold, 24.70 mV at 20 MS/s. A conversion run of 33 cycles took 26 minutes among 11 simulations. But the samples had not started: signoff's seven jobs were held by single long runs (the start-up bench at 85 C, the model bench, slow_cold's last conversions) while a core stood idle, and the samples' chains of six runs, two at a time, would have ended the run after about 140 minutes. Every run with the second stage now first takes one of eight slots on the machine (a lock file under ``build/slots``), which bounds their memory at about 14 GB, so each case runs up to four simulations and the stage's configuration takes two jobs more than the cores.

   A fresh clone of e124bd3 (empty HOME, 8 cores, ``CI=true``) took 122.8 minutes and 902.1 CPU-minutes (printed by ``.ci/run``), against 155.2 and 1118.5 for dfe6044. navmdac_core ended SIGNOFF PASS. navmdac ended SIGNOFF FAIL with 30 of 32 spec items passed: every row that gave a value was met, but startup_time and startup_bias had no value at tt and 85 C, where ngspice had not finished after the deck's 30 minutes. Those runs take 15 to 21 minutes with the machine to themselves, so the start-up bench now allows 60. Its four mismatch samples started 54 to 64 minutes into its sign-off and ended about 121 minutes in, every flag low, with the codes of the run of dfe6044: 11 and 13 with 5.67, 4.59 and 5.54 mV (residue_error, residue_error_cross and residue_error_far), 7 and 10 with 2.50, 2.27 and 3.60 mV, 13 and 14 with 3.10, 2.83 and 2.98 mV, and 14 and 15 with 2.46, 2.31 and 3.17 mV. With up to 14 simulations on the 8 cores, and the eight slots full from the samples' start to the end, the run is bound by CPU time, not by the order of its jobs. What would bring the bench within CI's time is fewer simulated cycles: one conversion a code instead of two (on the tables of dfe6044 the eight inputs at the edge of each code's region farther from the full-scale input before it read 0.01 to 0.9 mV above the sixteen, and 6.46 mV for slow_cold's own code, so that set is the stricter one and the design would miss with it), fewer mismatch samples, or the code found at 85 C converted over mismatch outside CI. Each of these changes what the rows judge, so none was made.

CI time after the run of e124bd3
   The automatic CI of a55943f (the start-up bench at 60 minutes a run) stopped at its 120 minutes. Three changes of 2026-12-26 were measured on the decks of the run of e124bd3 (scratch runs, one ngspice thread each, the signoff run's .spiceinit):

   - The start-up bench's runs at 85 C. Over the first 0.5 us KLU took 3.2 Newton iterations a time point, but over the first 2 us 15 (3.4 at -40 C), so from about the end of the 1 us supply ramp on it took far more, and the time step fell to about 90 ps through the second half of every cycle. At 55 C it was the same, at 25 C not. Trim 15 in place of 0 and the deck without the logic sink kept 10.5 to 11.6 iterations a point over 1.4 us (10.9 as it stands), and gear or a damped trapezoid (xmu 0.45 and 0.3) ran slower still. With ngspice's own sparse solver the same deck took 3.4 iterations a point at 85 C. KLU keeps the pivot order of its first factorisation, made here at the unpowered operating point with the supply at 0 V, which is our reading of the cause and was not traced in ngspice. Over the whole 6 us at tt, the sparse solver gave the same settling time at both ends (2.196 and 2.496 us) and the bias current within 0.2 nA (123.3934 against 123.3936 uA at 85 C), in 188 s against 15 to 21 minutes at 85 C, and 193 s against 165 s at -40 C. The start-up deck now takes the sparse solver, and the bench is back at signoff's 30 minutes a run. The other stage decks keep KLU: on a four-cycle calibration deck the sparse solver was still in gmin stepping after five minutes, where KLU's whole run took three.
   - Operating points. A conversion run with the second stage spent about 70 s and 1,170 Newton iterations of gmin stepping on its operating point, while the levels' operating point before it, at the same code and temperature, took about 15 s. The levels run now writes its node voltages (wrnodev), and the run after it takes the stages' own nets as .nodeset. The operating point of slow_cold's code 8 deck then took 15 iterations and 9 s of analysis against 71 s, and over four cycles the residues read within 0.06 uV of the deck without it, with the same 1,482 time points. KLU refuses a nodeset on a net that a source alone drives (rst_n), so only the stages' nets are set. The stage bench at tt read 0.7565 mV against 0.7569 mV in the run of e124bd3 (two printed errors moved by 0.01 mV), and the swing bench at slow_cold read 1.6994 mV, as in that run (``signoff sim``, 2026-12-26). The calibration bench at slow_cold kept codes 8 and 12 with 5.5156, 3.2682 and 5.9114 mV (residue_error, residue_error_cross and residue_error_far), as in that run to 0.1 uV, and in mismatch sample 1 it kept 11 with 5.6773 and 5.5381 mV against 5.6743 and 5.5373 mV (``signoff sim`` with two samples, stopped after sample 1).
   - The mismatch samples of the calibration bench. Each ran two searches and four conversion runs of 33 cycles, about 90 CPU-minutes, and they start last. CI now runs in each sample the search at -40 C and the conversions of its code at -40 C and at 85 C, which are the rows that issue 29 asked to stay (calibration_found_mismatch, residue_error_mismatch, residue_error_far_mismatch). The search at 85 C and its code's conversions over mismatch, about 45 CPU-minutes a sample, are ``make cross-mismatch``, and the rows calibration_found_cross_mismatch and residue_error_cross_mismatch left the configuration; ``signoff/pending`` lists them as cross_mismatch with their last figures (CI run of e124bd3). The locked rows, and the far end's conversions with both codes at slow_cold without mismatch, are unchanged.

   The stage's configuration also takes six jobs more than the cores, not two, since signoff starts the samples only once every case of the locked rows has started.

   A fresh clone of a4f6915 (empty HOME, 8 cores, ``CI=true``) took 89.7 minutes and 636.3 CPU-minutes (printed by ``.ci/run``), against 122.8 and 902.1 for e124bd3. Both configurations ended SIGNOFF PASS with every planted fault caught, and every row was met. The calibration bench kept the codes of the run of e124bd3: 5 and 4 at tt, 8 and 12 at slow_cold, 2 and 1 at fast_hot, 15 with the flag high at 20 MS/s (24.69 mV), and 11, 7, 13 and 14 in the samples, every flag low. residue_error read 3.33, 5.52 and 3.19 mV, residue_error_cross 4.07, 3.27 and 4.07 mV, residue_error_far 5.91 mV at slow_cold, and the samples at most 5.68 mV at -40 C and 5.54 mV at 85 C. Against the run of e124bd3, whose stage decks differ by the nodesets alone, figures moved by 33 uV at most (residue_error at fast_hot, 3.1907 against 3.1574 mV; residue_error_cross there 4.0711 against 4.0656 mV, function_swing over mismatch at fast_hot 5.5465 against 5.5597 mV, model_agreement at tt 0.1499 against 0.1464 mV), so over a whole run the operating point's starting guess moves a residue by tens of microvolts, not the 0.06 uV of the four-cycle deck. The start-up bench's runs took 9 to 12 minutes each, with the load average at 15 to 18 on the 8 cores. The samples' cases started 37 to 39 minutes into the sign-off, but their searches only 48 to 57 minutes in, since the levels runs before them waited for slots that the corners' conversion runs held, and the samples' last conversions ended the spec check 87 minutes in. A fresh clone of 7c16512 (that run's documents and the datasheet generator's change) took 87.5 minutes and 622.9 CPU-minutes, ended SIGNOFF PASS on both configurations with every planted fault caught, and gave the same figures to the table's digits.

The ladder, the comparator, the decode and the clock buffers drawn
   Each block is drawn by its own script on the shared drawing code and judged by DRC, LVS and extraction in the drawn core's configuration (``signoff run signoff/navmdac_core.toml --only drc,lvs,pex``, all six cells clean, 2026-12-24). As first drawn, before the clock buffers, the decode and the comparator were resized for their drawn wire (calibration flagged at slow_cold with the drawn blocks, above), they measured:

   .. list-table::
      :header-rows: 1

      * - Block
        - Size (um)
        - Area (um2)
        - Extracted devices
        - Wire (fF)
      * - navmdac_ladder
        - 554.9 x 51.0
        - 28,295
        - 138
        - 1,450
      * - navmdac_comp
        - 105.35 x 63.3
        - 6,670
        - 87
        - 1,018
      * - navmdac_decode
        - 432.6 x 34.2
        - 14,791
        - 244
        - 2,483
      * - navmdac_clkbuf
        - 242.2 x 34.2
        - 8,280
        - 96
        - 1,366

   The ladder is one serpentine row of its 64 strips, in the order 1 to 16, 16 to 1, 1 to 16, 16 to 1, so every segment's four strips are centred on the row's middle and a linear gradient in either direction cancels in every tap, with a dummy tied to vss at each end. The odd taps run in a 13-track channel above the string with the select gates above it, the even taps on seven tracks below. The reference lines are metal 4, 17.5 um (vrefn) and 10 um (vrefp) wide; from the label to the farthest head they come to 1.01 and 0.86 ohm with their vias, under 1 % of a segment (1.25 ohm), by the kit's sheet values, since extraction here is capacitance only. Neighbouring tap tracks run side by side for about 400 um and couple 40 to 50 fF, which the flash will see once the models configuration takes the drawn ladder. The select gates were first drawn in narrow fingers: 136 extracted devices took the loop bench from 95 to 179 s a run, since every finger is a device of its own. Fingers of 17 um, as in the schematic, broke the latch-up rules LU.2 and LU.3 (diffusion over 15 um from its tap), so they are 11.3 um (72 devices).

   The comparator holds its clock half (input switches, clock pass gates) below the vdd rail and its analog half above, with vss, vdd and vss rails at 0, 32.64 and 62.56 um, so seven abut at a 105.35 um pitch (three abutted copies are DRC clean). The preamplifier pair is two 2 um fingers a side between dummies (AB BA), and each 49.2 um load became two series strips of 24.11 um (48,763 against 48,770 ohm at tt), drawn dummy, A1, B2, B1, A2, dummy, both with their centroids together. The sampling caps are stacked between dummies and the latch is mirror-symmetric. The first clean cut failed the comparator bench at tt: every decision went one way, because the top plates saw unequal clock neighbours (tp 2.77 fF to grst_b where tn had none, bn 4.93 fF to a grst_b riser against 0.41 fF on bp), so the auto-zero release kicked them tens of millivolts apart. Each quiet pair now runs next to the first row of its channel between vss shields with both halves of equal length, and a vss riser separates the clock risers from the plate risers. Over three tt samples the extracted comparator gave 5.5, 3.5 and 8.0 mV against 3.5, 3.5 and 1.0 mV for its schematic (other draws, since the device list changed) in about the same CPU time. DRC also found the resistor marker too narrow (rpm.1a), merged tap contacts from two rows on offset pitches (ct.1_b) and a met3 notch, each mended.

   The decode and the clock buffers are an nfet row, a met2 channel and a pfet row, each device with the schematic's finger count, ports on channel tracks at the cell's edges and rails at both ends. The stage has one supply, so they have no quiet supply to keep apart from. Floating-point rounding in a tie position moved strips by 0.7 um between two builds of the same script, which a 1e-6 tolerance fixed. The drawing code's netlist reader now drops ``;`` remarks and keeps ``nf``; the other layouts came out the same to the polygon.

   LVS refuses ideal elements, so the estimated wire loads left the four schematics (11 in the ladder, 4 in the comparator, 15 each in the decode and the clock buffers). Those that stood for the runs between blocks (the clock lines, the selects and crossings, the code bits, the taps and the DAC lines) now sit in the stage netlist's wire loads, and the benches that assemble blocks themselves take the same values from ``bench/clock_wires.inc`` and ``bench/ladder_wires.inc``; the comparator's own 3 fF on its preamplifier and latch outputs are in its extraction only. The short stage bench gave 0.617 mV at tt with the estimates in the blocks, 0.627 mV without them, and 0.808 mV with the decode and the clock buffers extracted, for 31 % more CPU time at slow_cold (0.442 against 0.460 mV there), which is why the models configuration kept their schematics at first.

Decision moment of the model's comparator with the stage's bias and ladder, an attempt
   The model bench's short run of the top comparator takes its bias from an ideal 10 uA and its taps from sources through 450 ohm. With the bias block (trim 0, the comparator bench's loads) and the ladder's taps in their place, and the phases as the stage decks drive them, a run cost 10 CPU-seconds instead of 5, and the decision moment moved from -0.008 to 0.273 ns at slow_cold and from 0.414 to 0.461 ns at fast_hot. The model's search at slow_cold then kept code 7, where the transistor calibration keeps code 8 (model_agreement 0.36 mV at slow_cold and 0.34 mV at fast_hot, both met). With the comparator bench's whole surroundings (kit buffers on the phases as well) it read 0.273 ns at tt, 0.32 ns at slow_cold and 0.508 ns at fast_hot, with the same code 7. A later moment makes the model more lenient than the transistors at the boundary between codes 7 and 8, so another term of the model or of the run's stimulus is off by about 0.3 ns. The cut was not kept and the stand-ins stay listed.

Range crossings
   ``make crossings`` runs each block's shortest bench (stage_short, comparator, psrr, loop, startup) at the crossings of the specification's ranges, with the specification's limits, from ``crossings/navmdac_crossings.toml``, which CI does not run. All nine crossings were run on the extracted core (bias and other blocks from their schematics, two mismatch samples where a row has samples; ``python3 crossings/crossings.py -j 3 --samples 2`` with the ladder change, 2026-12-23). The psrr bench first gave no figure in sample 1 at seven of the nine crossings (bench failures, floating-plate search at the microvolt scale). After its change it was rerun alone at all nine (``python3 crossings/crossings.py --bench psrr --samples 2``), and its row below comes from that run. Every row was met:

   .. list-table::
      :header-rows: 1

      * - Row
        - Limit
        - ss 1.71 V 85 C
        - ff 1.71 V 85 C
        - ff 1.89 V -40 C
        - ss 1.71 V -40 C, passives low
        - ff 1.89 V 85 C, passives high
        - sf 1.71 V -40 C
        - sf 1.71 V 85 C
        - fs 1.71 V -40 C
        - fs 1.71 V 85 C
      * - function_short (mV)
        - at most 6.4
        - 0.58
        - 0.78
        - 0.66
        - 0.47
        - 0.76
        - 0.53
        - 0.68
        - 0.51
        - 0.67
      * - comparator_threshold, worst of 2 (mV)
        - at most 60
        - 6.5
        - 6.5
        - 8.5
        - 6.5
        - 7.5
        - 5.5
        - 5.5
        - 5.5
        - 6.5
      * - supply_rejection, worst of 2 (dB)
        - at least 40
        - 56.2
        - 55.9
        - 58.1
        - 52.1
        - 61.6
        - 42.8
        - 50.6
        - 57.9
        - 59.5
      * - phase_margin (deg)
        - at least 55
        - 77.7
        - 77.0
        - 76.3
        - 78.0
        - 77.0
        - 77.3
        - 77.4
        - 77.3
        - 77.3
      * - cm_phase_margin (deg)
        - at least 55
        - 90.5
        - 90.7
        - 90.7
        - 90.1
        - 90.7
        - 90.5
        - 90.7
        - 90.4
        - 90.6
      * - startup_time (us)
        - at most 5
        - 2.30
        - 2.20
        - 2.30
        - 2.50
        - 2.10
        - 2.50
        - 2.20
        - 2.40
        - 2.30
      * - startup_bias (uA)
        - at least 1
        - 83.8
        - 82.4
        - 62.9
        - 75.4
        - 72.1
        - 61.2
        - 82.9
        - 61.4
        - 83.3

   The smallest margin is supply rejection at sf 1.71 V -40 C, 42.8 dB against 40 dB. Before the drawing, four of these crossings had been run on the schematic core and met every row as well.

