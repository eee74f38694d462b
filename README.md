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

Every block is hand-written SPICE under `netlist/`, sized from gm/ID tables that `navmdac/gmid.py` sweeps from the kit's devices. The calibration logic is `rtl/navmdac_cal.sv`. The amplifier core (`navmdac_core`: amplifier, capacitor network, switches and common-mode feedback) is drawn by `layout/navmdac_core.py`, and its extraction (capacitance only) is judged in `signoff/navmdac_core.toml`.

![navmdac_core layout](doc/navmdac_core_layout.png)

The 4C and C units of both sides sit in one common-centroid array inside a ring of dummies (right). The amplifier's nfets and pfets are in two rows with their matched pairs interdigitated, and the wiring of the two sides is mirrored (left).

## Results

The figures below come from the pre-landing CI run (`.ci/run` on a fresh clone, 2026-12-22, rows read from its bench logs) or from single-bench runs made while the design was closed on the same day (`signoff sim CONFIG BENCH --corner CORNER`), and each names its source. "Extracted core" means navmdac_core as drawn and extracted (capacitance only) with every other block as schematic. In that pre-landing run supply_rejection and startup_time failed on the extracted core, so the stage benches in `signoff/navmdac.toml` simulate the schematic core for now, and the drawn core is judged on its own in `signoff/navmdac_core.toml` (see `signoff/pending` and the design notes). The run of record is the CI run, whose table is `build/signoff/navmdac/spec/table.md` (and `build/signoff/navmdac_core/` for the drawn core). The rows and parts not met or not built are listed in `signoff/pending` with their reasons.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| function (trim 15, 22 conversions, worst error) | at most 6.4 mV | 0.94 mV | 0.94 mV | 1.39 mV | extracted core, pre-landing CI run |
| function_short (own row, 4 conversions) | at most 6.4 mV | 0.91 mV | | | extracted core |
| residue_error after calibration | at most 6.4 mV | 1.32 mV | 1.38 mV | 1.75 mV | extracted core, pre-landing CI run |
| residue_error_cross (code found at the far temperature end) | at most 6.4 mV | 1.32 mV (−40 °C) | 1.38 mV (85 °C) | 1.75 mV (−40 °C) | extracted core, pre-landing CI run |
| calibration_time | at most 40 cycles | 3 | 13 | 3 | extracted core, logic co-simulated, pre-landing CI run |
| code kept (both temperature ends), and its amplifier bias current | | 1, 22.6 µA | 6, 25.3 µA | 1, 31.3 µA | pre-landing CI run |
| power with the calibrated code | at most 4.4 mW | 1.07 mW | 0.92 mW | 1.46 mW | extracted core, pre-landing CI run |
| supply_rejection at 1 MHz, worst of 10 samples | at least 40 dB | 53.5 dB | 49.0 dB | 55.7 dB | schematic core |
| phase_margin, every code, 0.5 pF and 2 pF | at least 55° | 77.0°, 84.6° | 78.6°, 84.9° | 76.4°, 84.5° | extracted core |
| cm_phase_margin (own row), 0.5 pF and 2 pF | at least 55° | 89.9°, 90.2° | 89.7°, 90.0° | 90.0°, 90.3° | schematic core |

The comparator and start-up rows were not touched by this work, and their last figures are those of the CI run of 2026-12-22 before it (schematic): comparator threshold error within 20.5 mV worst of 30 at every corner, start-up within 2.3 µs, and at least 52 µA of bias current after start-up. The calibration bench at fast_hot and at 20 MS/s (stretch) was not run on its own after the changes, and its figures are only in the CI run's table.

## Use

```
make sim        # the stage bench at typical; prints codes and residues
make layout     # draws the core into build/layout/navmdac_core.gds
make test       # builds from source, runs pytest, the logic test and signoff on every configuration
make crossings  # each block's shortest bench at the range crossings, outside CI (build/crossings/table.md)
make mismatch   # the calibration bench over five mismatch samples at slow_cold and fast_hot, outside CI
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
| `layout/` | the gdstk script of the core and the script that plots it |
| `crossings/` | configurations and scripts of the runs outside CI (range crossings, mismatch) |
| `tests/` | pytest cases, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (stage, drawn core), the locked limits copies and `pending` |
| `doc/` | design review table and design notes |
