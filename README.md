# navmdac

navmdac is a self-calibrating 3-bit residue stage for a 9-bit pipelined ADC on SKY130 (sky130A). A seven-comparator flash on a res_high_po ladder decides the code, the same ladder supplies the DAC level, and a fully differential Castello-Gray class-AB switched-capacitor amplifier delivers 4(Vin − Vdac) to the next stage at 10 MS/s. One bit is redundant, so comparator errors up to 100 mV are corrected downstream. At power-up a SystemVerilog search, co-simulated with the transistors through d_cosim, sets the lowest amplifier bias that still settles. The stage follows the seed design, A 9 Bit 10 MHz A/D Macrocell (Burstein, 1987), sections 2 and 3, moved to 1.8 V and 130 nm.

```
              +---------------------------- navmdac_core ---------------------------+
 vinp, vinn --+-> 4C bottom plates -> Castello-Gray OTA, C feedback, SC CMFB -------+-> voutp, voutn
              +-----------^---------------^-----------------------^-----------------+   (next stage)
                          | dach, dacl    | xs, xc                | ibn, ibp
 vrefp, vrefn -> ladder --+               |                       |
                  | taps  ^ sel1..sel7    |                       |
 vinp, vinn --> flash ----+---> decode ---+---> d2 d1 d0          |
 (residue in cal)  |      +------+                                |
                   | cmp_cal                                      |
                   v                                              |
            navmdac_cal (SystemVerilog) -- trim[3:0] --> bias (constant-gm, start-up, trim)
```

Every block is hand-written SPICE under `netlist/`, sized from gm/ID tables that `navmdac/gmid.py` sweeps from the kit's devices. The calibration logic is `rtl/navmdac_cal.sv`. The amplifier core (`navmdac_core`: amplifier, capacitor network, switches and common-mode feedback) is drawn by `layout/navmdac_core.py` and the bias block by `layout/navmdac_bias.py`, both on the shared code in `layout/drawing.py`. The core's extraction (capacitance only) stands in every bench that instantiates it. The bias block is simulated from its schematic, since its extraction gives each of its 446 units a device of its own and cost a quarter of every transient run (design notes), and both drawn cells are judged by DRC and LVS in `signoff/navmdac_core.toml`.

![navmdac_core layout](doc/navmdac_core_layout.png)

The 4C and C units of both sides sit in one common-centroid array inside a ring of dummies (right). The amplifier's nfets and pfets are in two rows with their matched pairs interdigitated (left). The routing channel between the rows is stacked by kind: every clock serves one row only, and each quiet pair (summing nodes, sense, refresh caps, bottom plates) runs between vss shields, so both sides see the same neighbours.

## Results

Every figure below comes from the CI run of 2026-12-23 on commit b7f9340 (`.ci/run` on a fresh clone with an empty HOME, 8 cores, the run of record for this version), read from `build/signoff/navmdac/spec/values.csv` and `build/signoff/navmdac_core/spec/values.csv`. "Extracted" means that navmdac_core was simulated as drawn and extracted (capacitance only), with the bias, ladder, comparators, decode and clock buffers from their schematics. The comparator row is judged on the schematic, as the specification asks. signoff prints "met on the schematic" for the models configuration whenever any block in a bench is a schematic.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| function (trim 15, 22 conversions, worst error) | at most 6.4 mV | 0.61 mV | 0.55 mV | 0.93 mV | extracted core |
| function_short (own row, 4 conversions) | at most 6.4 mV | 0.61 mV | | | extracted core |
| residue_error after calibration | at most 6.4 mV | 0.88 mV | 0.83 mV | 1.19 mV | extracted core |
| residue_error_cross (code found at the far temperature end) | at most 6.4 mV | 0.85 mV (−40 °C) | 0.89 mV (85 °C) | 1.19 mV (−40 °C) | extracted core |
| residue_20msps (stretch, recalibrated) | at most 6.4 mV | 2.05 mV | | | extracted core |
| calibration_time | at most 40 cycles | 3 | 17 | 3 | extracted core, logic co-simulated |
| calibration_found (flag) | 0 | 0 | 0 | 0 | extracted core, logic co-simulated |
| code kept, and its amplifier bias current | | 1, 22.6 µA | 8, 29.0 µA | 1, 31.3 µA | extracted core |
| code kept when calibrated at the far temperature end | | 2 | 7 | 1 | extracted core |
| power with the calibrated code | at most 4.4 mW | 1.07 mW | 0.96 mW | 1.46 mW | extracted core |
| comparator_threshold, worst of 30 samples | within 60 mV | 6.5 mV | 3.5 mV | 19.5 mV | schematic |
| supply_rejection at 1 MHz, worst of 10 samples | at least 40 dB | 48.4 dB | 44.5 dB | 50.2 dB | extracted core |
| phase_margin, every code, 0.5 pF and 2 pF | at least 55° | 76.9°, 84.4° | 78.5°, 84.8° | 76.3°, 84.4° | extracted core (both configurations) |
| cm_phase_margin (own row), 0.5 pF and 2 pF | at least 55° | 90.6°, 90.7° | 89.9°, 90.4° | 90.9°, 91.0° | extracted core |
| startup_time, −40 °C and 85 °C | at most 5 µs | 2.40, 2.20 µs | 2.50, 2.20 µs | 2.30, 2.10 µs | extracted core |
| startup_bias, −40 °C and 85 °C | at least 1 µA | 62.3, 84.2 µA | 52.5, 71.4 µA | 76.8, 103.3 µA | extracted core |

Power is judged at tt only, as the specification gives it there. At 20 MS/s no code passes the calibration test, so the flag rises and trim 15 is kept; the residue error at that code still meets the stretch row. signoff/navmdac.toml ends SIGNOFF OPEN, with only the rows of the model, the logic bench and the flow open, and signoff/navmdac_core.toml ends SIGNOFF PASS (DRC zero, LVS matched on both drawn cells, phase margin of the drawn core 76.3° at worst). Both planted faults were caught: the crossing fault by function_short and the layout fault by LVS. The run took 22.7 minutes and 153.5 CPU-minutes, within the 30 minutes and 180 CPU-minutes aimed at. The rows and parts not met or not built are listed in `signoff/pending` with their reasons.

Outside CI (design notes): the calibration bench over five fixed-seed mismatch samples at slow_cold and at fast_hot gave 2.50 mV of residue error at worst, with the flag low in all ten; the ladder bench over 1,000 ladders a corner gave 2.64 mV at worst from the DAC levels alone; and each block's shortest bench met every row at all nine range crossings, supply rejection with the least margin (42.8 dB at sf 1.71 V −40 °C).

## Use

```
make sim        # the stage bench at typical; prints codes and residues
make layout     # draws the core and the bias block into build/layout/
make test       # builds from source, runs pytest, the logic test and signoff on every configuration
make crossings  # each block's shortest bench at the range crossings, outside CI (build/crossings/table.md)
make mismatch   # the ladder bench and the calibration bench over five mismatch samples at slow_cold and fast_hot, outside CI
```

`make test` is what CI runs (`.ci/run`). It needs ngspice, Icarus Verilog (iverilog, vvp), Python 3 with numpy, matplotlib, pytest and gdstk, the sky130A kit under `PDK_ROOT`, and the sign-off command `signoff`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | in | differential input, 0.9 V ± 0.4 V each side, sampled on the input caps in p1 |
| voutp, voutn | out | residue 4(Vin − Vdac), valid at the end of p2; drives the next stage's 4C and comparators |
| vrefp, vrefn | in | ladder references, 1.3 V and 0.5 V; the ladder midpoint is the common mode (0.9 V) |
| p1, p1e, p2, p2e | in | non-overlapping phases, 0.3 ns edges; p1e and p2e fall 1 ns before p1 and p2 |
| cal_strobe | in | calibration strobe, rising at p2 + 10 ns (p2 + 5.4 ns at 20 MS/s), falling 5 ns after the next p1 rise |
| cal | in | calibration mode, from navmdac_cal |
| cal_test | in | high in the test cycle of each calibration step, from navmdac_cal; low in conversion |
| trim3..trim0 | in | amplifier bias code; current = I0·(15 + 2·code)/15 |
| cmp_cal | out | top comparator decision, read by navmdac_cal on the p1 rise |
| d2, d1, d0 | out | code of the selected DAC level; 5 while cal is high |
| vdd, vss | supply | 1.71 V to 1.89 V, shared with the chip's logic |

The timing that a user of the stage must keep:

| Rule | Value |
|---|---|
| d2..d0 valid | from p2 + 3 ns until the next p2 rise; the bits are latched at p2 falling. Capture them on the p1 rise that follows the conversion (50 ns of hold at 10 MS/s). In the stage bench at tt the bits change 0.6 ns after p2 rises. |
| Reset after power-up | rst_n of navmdac_cal stays low for at least 5 µs after VDD is valid, with the clocks running and trim 0. The bias and the common-mode loop need that time (startup bench), and a search that starts earlier can keep a wrong code. |
| Calibrating a pipeline | the stages calibrate one at a time. While a stage calibrates, the stage after it is clocked in normal conversion with its cal low, so the amplifier sees the load that it drives in conversion. |
| Calibration time | done rises at most 34 cycles after rst_n rises; flag high means no code settled and trim 15 is kept. |

## Repository

| Folder | Contents |
|---|---|
| `netlist/` | one subcircuit a file: stage, core, ota, ladder, comp, flash, decode, bias, clkbuf |
| `rtl/`, `tb/` | calibration search, its d_cosim wrapper, and its directed Icarus test |
| `bench/` | ngspice decks and included harness; generated inputs say so in their first line |
| `navmdac/` | Python: gm/ID sweeps, conversion schedules, measurement, stage and calibration benches |
| `layout/` | the gdstk scripts of the core and the bias block, their shared drawing code, and the script that plots the core |
| `crossings/` | configurations and scripts of the runs outside CI (range crossings, mismatch) |
| `tests/` | pytest cases, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (stage, drawn core), the locked limits copies and `pending` |
| `doc/` | design review table and design notes |
