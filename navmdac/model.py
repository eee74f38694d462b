"""Model bench: the stage model's parameters from runs of the amplifier core, and the model against the transistor stage."""

import concurrent.futures
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import calibration, conversions, decks, measure
from .conversions import LADDER_SHARE
from .decks import BenchError

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model/navmdac_stage_model.sv"
TESTBENCH = ROOT / "tb/navmdac_model_tb.sv"
LOGIC = ROOT / "rtl/navmdac_cal.sv"

BLOCK_CODES = (0, 7, 15)
BLOCK_STEP = 0.5e-9
STAGE_RUNS = 2
IDEAL_GAIN = 4.0
EDGE = 0.15e-9

# Core runs hold code 5, whose DAC level is +3/8 of the span. After the lead cycle the residue steps
# to +0.8 V as in the calibration test, then to -0.36 V and +0.36 V, the residues of the calibration points,
# then to -0.76 V, where a comparator error at the redundancy's edge leaves it. The gain is fitted over
# the last four, so that it holds over the whole swing.
DAC_CODE = 5
BLOCK_RESIDUES = (0.0, 0.8, -0.36, 0.36, -0.76)
STEP_CYCLE = 1
POINT_CYCLES = (1, 2, 3, 4)

# taps 14 and 2 as the top comparator sees them
CAL_TAP_OHMS = 450

# The tail fit takes the settling error from 30 % down to 1 % of the step, clear of the slew and of
# the step's own edge, and above the solver's resolution at the fastest code.
TAIL_HIGH = 0.3
TAIL_LOW = 0.01
EARLY_LOW = 0.25
EARLY_HIGH = 0.9
GRID = 0.05e-9

# The comparator's decision moment is searched over -2 to 4 ns about the strobe, to 0.05 ns.
APERTURE_LOW = -2e-9
APERTURE_HIGH = 4e-9
APERTURE_STEPS = 7

# The calibration test asks whether the +0.8 V step has passed the top comparator's tap (0.6 V) at
# the strobe, so START is fitted to the moment the step crosses three quarters of its height.
CROSSING = 0.75

PARAMETER_NAMES = ("GAIN_TOP", "GAIN_POWER", "TAU_TOP", "TAU_POWER", "SLEW_TOP", "SLEW_POWER", "OFFSET", "START",
                   "OFFSET_1", "OFFSET_2", "OFFSET_3", "OFFSET_4", "OFFSET_5", "OFFSET_6", "OFFSET_7")
UNITS = {"TAU_TOP": "ns", "SLEW_TOP": "V/ns", "OFFSET": "V", "START": "ns"}
FITTED_NAMES = PARAMETER_NAMES[:8]


def relative_current(code):
    """The amplifier's bias current at the code, over its value at trim 15."""
    return (15 + 2 * code) / 45


# measurement

@dataclass
class Step:
    final: float
    tau: float
    slew: float
    crossing: float


def step_shape(time, residue, start, settled):
    """The step from zero that starts at start and has settled at settled: its final value, tail time
    constant (s), slew rate early in the step (V/s) and the moment it crosses CROSSING of its height."""
    time, residue = np.asarray(time, dtype=float), np.asarray(residue, dtype=float)
    if time.shape != residue.shape or len(time) < 4:
        raise measure.MeasureError("the step needs a residue at every time point")
    if start < time[0] or settled > time[-1] or settled <= start:
        raise measure.MeasureError(f"the step window {start:.4g} to {settled:.4g} s lies outside the run")
    grid = np.arange(start, settled + GRID / 2, GRID)
    values = np.interp(grid, time, residue)
    final = values[-1]
    if abs(final) < 1e-3:
        raise measure.MeasureError(f"the residue does not step (ends at {final * 1e3:.3f} mV)")
    progress = values / final

    # tail, from its first entry into the window
    remaining = 1 - progress
    entered = np.nonzero(remaining < TAIL_HIGH)[0]
    if len(entered) == 0:
        raise measure.MeasureError("the step never comes within 30 % of its final value")
    tail = np.arange(entered[0], len(grid))
    tail = tail[(remaining[tail] > TAIL_LOW) & (remaining[tail] < TAIL_HIGH)]
    if len(tail) < 4:
        raise measure.MeasureError("the step's tail holds too few points to fit")
    slope, _ = np.polyfit(grid[tail] - start, np.log(remaining[tail]), 1)
    if slope >= 0:
        raise measure.MeasureError("the step's tail does not decay")

    # The switches kick the output by up to 0.4 V within the first nanosecond, either way, so the
    # slew rate is read from the last time the residue leaves the first quarter of its way up to 90 %.
    below = np.nonzero(progress[:entered[0]] < EARLY_LOW)[0]
    if len(below) == 0:
        raise measure.MeasureError("the step starts beyond a quarter of its height")
    early = np.arange(below[-1], entered[0] + 1)
    early = early[progress[early] < EARLY_HIGH]
    if len(early) < 2:
        raise measure.MeasureError("the step's early part holds too few points")
    rate = np.diff(values[early[0]:early[-1] + 2]) * np.sign(final) / GRID

    reached = np.nonzero(progress[below[-1]:] >= CROSSING)[0]
    if len(reached) == 0:
        raise measure.MeasureError("the step never reaches three quarters of its height")
    crossed = below[-1] + reached[0]
    before = crossed - 1
    moment = grid[before] + GRID * (CROSSING - progress[before]) / (progress[crossed] - progress[before])
    return Step(final, -1 / slope, float(rate.max()), float(moment))


def fit_gain_offset(difference, residue):
    """(gain, offset) of residue = gain * (vin - vdac) + offset, by least squares over two or more points."""
    difference, residue = np.asarray(difference, dtype=float), np.asarray(residue, dtype=float)
    if difference.shape != residue.shape or len(difference) < 2:
        raise measure.MeasureError("the gain fit needs two or more points, each with its residue")
    if np.ptp(difference) < 1e-3:
        raise measure.MeasureError("the gain fit's inputs do not spread")
    gain, offset = np.polyfit(difference, residue, 1)
    return float(gain), float(offset)


def fit_power(currents, values):
    """(value at current 1, power) of value = top * current^power, by least squares on the logarithms."""
    currents, values = np.asarray(currents, dtype=float), np.asarray(values, dtype=float)
    if currents.shape != values.shape or len(currents) < 2:
        raise measure.MeasureError("the power fit needs two or more codes, each with its value")
    if np.any(currents <= 0) or np.any(values <= 0) or not np.all(np.isfinite(values)):
        raise measure.MeasureError("the power fit needs positive values")
    if np.ptp(np.log(currents)) < 1e-6:
        raise measure.MeasureError("the power fit's currents do not spread")
    power, intercept = np.polyfit(np.log(currents), np.log(values), 1)
    return float(np.exp(intercept)), float(power)


def fit_gain_law(currents, gains):
    """(GAIN_TOP, GAIN_POWER) of gain = 4 - (4 - GAIN_TOP) current^-GAIN_POWER. With any gain at or above 4
    the deficit has no power law, so the mean gain is taken at every code."""
    gains = np.asarray(gains, dtype=float)
    if np.any(gains >= IDEAL_GAIN):
        return float(np.mean(gains)), 0.0
    deficit, power = fit_power(currents, IDEAL_GAIN - gains)
    return IDEAL_GAIN - deficit, -power


def model_gain(parameters, code):
    """The model's gain at the trim code: 4 less the deficit at trim 15, scaled by the current to -GAIN_POWER."""
    deficit = IDEAL_GAIN - parameters["GAIN_TOP"]
    gain = IDEAL_GAIN - deficit * relative_current(code) ** -parameters["GAIN_POWER"]
    if not np.isfinite(gain):
        raise measure.MeasureError(f"the gain law gives no finite gain at code {code}")
    return float(gain)


def model_crossing(height, tau, slew, fraction=CROSSING):
    """Time from the start of the model's move to the given fraction of a step of that height: slew, then one time constant."""
    height = abs(height)
    if tau <= 0 or slew <= 0:
        raise measure.MeasureError("the model needs a positive time constant and slew rate")
    level = fraction * height
    if height <= slew * tau:
        return -tau * np.log(1 - fraction)
    slewing = (height - slew * tau) / slew
    if level <= slew * slewing:
        return level / slew
    return slewing + tau * np.log(slew * tau / (height - level))


def model_remaining(height, tau, slew, elapsed):
    """Fraction of a step of that height that the model has still to go, the elapsed time after the start of its move."""
    height = abs(height)
    if elapsed <= 0:
        return 1.0
    if height <= slew * tau:
        return float(np.exp(-elapsed / tau))
    slewing = (height - slew * tau) / slew
    if elapsed <= slewing:
        return 1 - slew * elapsed / height
    return float(slew * tau * np.exp(-(elapsed - slewing) / tau) / height)


# Icarus output

LINE = re.compile(r"^(residue|code) (\d+) (\S+)$")


def read_model_output(text, cycles):
    """{cycle: (residue, code)} of the measured cycles in the testbench's log. A missing cycle or a garbled value raises."""
    if re.search(r"^ERROR", text, re.M):
        raise measure.MeasureError(f"the model testbench failed: {re.search(r'^ERROR.*$', text, re.M)[0]}")
    residues, codes = {}, {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        try:
            if match[1] == "residue":
                value = float(match[3])
                if not np.isfinite(value):
                    raise ValueError
                residues[int(match[2])] = value
            else:
                codes[int(match[2])] = int(match[3])
        except ValueError:
            raise measure.MeasureError(f"the model testbench printed a garbled line: {line.strip()}") from None
    missing = [cycle for cycle in cycles if cycle not in residues or cycle not in codes]
    if missing:
        raise measure.MeasureError(f"the model testbench gave no residue or code for cycles {missing}")
    return {cycle: (residues[cycle], codes[cycle]) for cycle in cycles}


@dataclass
class Kept:
    code: int
    flag: int
    cycles: float


def read_search_output(text, period_ns):
    """The code, flag and cycle count of the search in the testbench's log. A search that never ends raises."""
    if re.search(r"^ERROR", text, re.M):
        raise measure.MeasureError(f"the model testbench failed: {re.search(r'^ERROR.*$', text, re.M)[0]}")
    release = re.search(r"^release (\S+)$", text, re.M)
    done = re.search(r"^done (\S+)$", text, re.M)
    kept = re.search(r"^kept (\d+) (\d+)$", text, re.M)
    if not (release and done and kept):
        never = re.search(r"^done never.*$", text, re.M)
        raise measure.MeasureError(never[0] if never else "the model search printed no result")
    # clock edges from the release to done, that one included
    cycles = float(round((float(done[1]) - float(release[1])) / period_ns + 0.5))
    return Kept(int(kept[1]), int(kept[2]), cycles)


# block runs of the core

@dataclass
class Block:
    code: int
    gain: float
    offset: float
    tau: float
    slew: float
    crossing: float
    height: float
    settled: float = 0.0
    differences: tuple = ()
    residues: tuple = ()
    settled_gain: float = float("nan")
    settled_offset: float = float("nan")


def block_deck(setting, code, name, cmref=None, ending=None):
    clock = setting.clock
    levels = reference_levels(setting)
    span = levels[0] - levels[1]
    dac = (2 * DAC_CODE - 7) * span / 8 * LADDER_SHARE
    inputs = [dac + residue / IDEAL_GAIN for residue in BLOCK_RESIDUES]
    positive, negative = conversions.input_pwl(inputs, clock)
    buffers = decks.trim_buffers(code, "vdd")
    middle = (levels[0] + levels[1]) / 2
    thermometer = "\n".join(f"vth{level} th{level}_level 0 {'{vdd}' if level <= DAC_CODE else '0'}\nrth{level} th{level}_level th{level} 1k"
                            for level in range(1, 8))
    taps = "\n".join(f"ctap{tap} t{tap} 0 40f" for tap in range(2, 15, 2))
    start = ""
    if cmref is not None:
        start = (f".ic v(xcore.cmc)={cmref:.5f} v(xcore.refreshcp)={cmref:.5f} v(xcore.refreshcn)={cmref:.5f}\n"
                 f"+ v(xcore.refreshop)={middle:.5f} v(xcore.refreshon)={middle:.5f} v(voutp)={middle:.5f} v(voutn)={middle:.5f}")
    return f"""* navmdac model bench: amplifier core at code {code}, {setting.temp} C
{setting.header}
.include {setting.netlist}
.include {ROOT}/bench/harness.inc

* supply, bias with its trim
vsupply supply 0 {{vdd}}
rsupply supply vdd 1
{buffers}
xbias trim3 trim2 trim1 trim0 ibn ibp icomp vdd 0 navmdac_bias
* the comparators' 28 tail gates on icomp
cgates_icomp icomp 0 0.5p
cw_ibn ibn 0 8f
cw_ibp ibp 0 8f

* phases and their buffers, calibration off
xphases p1 p1e p2 p2e cal_strobe sample sample_b top top_b navmdac_phases level={{vdd}}
+ period={clock.period:.4e} phase={clock.phase:.4e} strobe_at={clock.strobe_rise:.4e}
xcal 0 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xclk p1 p1e p2 p2e cal_strobe cal ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b track_in track_in_b track_cal track_cal_b
+ strobe cal_buf cal_buf_b vdd 0 navmdac_clkbuf
cw_strobe strobe 0 20f
cw_cal_buf cal_buf 0 20f
cw_cal_buf_b cal_buf_b 0 20f

* The decode and the ladder select code {DAC_CODE} from a steady thermometer, so the crossing and DAC
* lines switch with the stage's own drivers and impedances.
{thermometer}
xdecode th1 th2 th3 th4 th5 th6 th7 ph2 ph2_b cal_buf cal_buf_b 0 sel1 sel1_b sel3 sel3_b sel5 sel5_b sel7 sel7_b
+ xs xs_b xc xc_b d2 d1 d0 vdd 0 navmdac_decode
cd2 d2 0 5f
cd1 d1 0 5f
cd0 d0 0 5f

* references, ladder, and the comparators' sampling plates on its taps
vrefp_source refp_source 0 {{vrefp}}
rrefp refp_source vrefp 20
vrefn_source refn_source 0 {{vrefn}}
rrefn refn_source vrefn 20
xladder vrefp vrefn t2 t4 t6 t8 t10 t12 t14 calp caln sel1 sel1_b sel3 sel3_b sel5 sel5_b sel7 sel7_b dach dacl vdd 0
+ navmdac_ladder
{taps}

* input
vsource_p source_p 0 pwl({conversions.pwl_text(positive)})
vsource_n source_n 0 pwl({conversions.pwl_text(negative)})
rinp source_p vinp 200
rinn source_n vinn 200

xcore vinp vinn dach dacl calp caln t8 voutp voutn voutp voutn ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b
+ track_in track_in_b track_cal track_cal_b xs xs_b xc xc_b ibn ibp vdd 0 navmdac_core

* next stage, and the top comparator's residue input
vnext_cm next_cm 0 {middle:.6f}
xnext voutp voutn next_cm sample sample_b top top_b vdd 0 navmdac_next_stage
cw_altp voutp 0 10f
cw_altn voutn 0 10f

{start}
{ending or block_control(clock.stop(len(inputs)), name)}"""


def block_control(stop, name):
    return decks.control(stop, name, "v(vinp) v(vinn) v(voutp) v(voutn) v(dach) v(dacl)", BLOCK_STEP)


def reference_levels(setting):
    """(vrefp, vrefn) of the corner, from the header's parameters."""
    found = {}
    for name in ("vrefp", "vrefn"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*({measure.NUMBER})", setting.header, re.M | re.I)
        if not match:
            raise BenchError(f"the corner's header gives no {name}")
        found[name] = float(match[1])
    return found["vrefp"], found["vrefn"]


def block_cmref(setting, code, name):
    """cmref of the core at the code, from an operating point of the block deck."""
    ending = """.option klu
.control
set num_threads=1
op
let cmfb_level = v(xcore.cmref)
print cmfb_level
.endc
.end
"""
    return decks.printed(setting.folder, name, block_deck(setting, code, name, ending=ending),
                               ("cmfb_level",))["cmfb_level"][-1]


def block_run(setting, code):
    name = f"core{code}"
    cmref = block_cmref(setting, code, f"{name}_levels")
    raw = decks.simulate(setting.folder, name, block_deck(setting, code, name, cmref))
    return read_block(raw, setting.clock, code)


def read_block(raw, clock, code):
    time = np.real(raw.time)
    residue = np.real(raw["v(voutp)"]) - np.real(raw["v(voutn)"])

    differences, residues = [], []
    for cycle in POINT_CYCLES:
        base = cycle * clock.period
        vin = measure.sample(raw, "v(vinp)", base + clock.p1e_fall)[0] - measure.sample(raw, "v(vinn)", base + clock.p1e_fall)[0]
        settled = base + clock.p2e_fall
        vdac = measure.sample(raw, "v(dach)", settled)[0] - measure.sample(raw, "v(dacl)", settled)[0]
        differences.append(vin - vdac)
        residues.append(measure.sample(raw, "v(voutp)", settled)[0] - measure.sample(raw, "v(voutn)", settled)[0])
    gain, offset = fit_gain_offset(differences, residues)

    base = STEP_CYCLE * clock.period
    edge = base + clock.p2_rise + EDGE
    step = step_shape(time, residue, edge, base + clock.p2e_fall)
    settled = clock.p2e_fall - clock.p2_rise - EDGE
    return Block(code, gain, offset, step.tau, step.slew, step.crossing - edge, step.final, settled,
                 tuple(differences), tuple(residues))


def fit_parameters(blocks):
    """The model's parameters from the block runs; OFFSET is the mean until the kept code is known."""
    currents = [relative_current(block.code) for block in blocks]
    tau_top, tau_power = fit_power(currents, [block.tau * 1e9 for block in blocks])
    slew_top, slew_power = fit_power(currents, [block.slew * 1e-9 for block in blocks])
    laws = [(tau_top * current ** tau_power, slew_top * current ** slew_power) for current in currents]

    # START puts the model's crossing of the step where the core's was
    delays = [block.crossing * 1e9 - model_crossing(block.height, tau, slew) for block, (tau, slew) in zip(blocks, laws)]
    start = float(np.median(delays))

    # The residues were read before the core had quite settled at the low codes. The model settles
    # on its own, so each residue is divided by the part of its step that the model has covered by the
    # same moment, to avoid counting the settling twice. A larger step slews longer and covers less.
    gains, offsets = [], []
    for block, (tau, slew) in zip(blocks, laws):
        elapsed = block.settled * 1e9 - start
        covered = [1 - model_remaining(residue, tau, slew, elapsed) for residue in block.residues]
        block.settled_gain, block.settled_offset = fit_gain_offset(block.differences, np.divide(block.residues, covered))
        gains.append(block.settled_gain)
        offsets.append(block.settled_offset)
    gain_top, gain_power = fit_gain_law(currents, gains)

    parameters = dict.fromkeys(PARAMETER_NAMES, 0.0)
    parameters.update(GAIN_TOP=gain_top, GAIN_POWER=gain_power, TAU_TOP=tau_top, TAU_POWER=-tau_power,
                      SLEW_TOP=slew_top, SLEW_POWER=slew_power, OFFSET=float(np.mean(offsets)), START=start)
    return parameters


def offset_at(blocks, code):
    """The residue offset at the code, interpolated between the block runs' codes."""
    ordered = sorted(blocks, key=lambda block: block.code)
    return float(np.interp(code, [block.code for block in ordered], [block.settled_offset for block in ordered]))


# the top comparator's decision moment

def aperture_deck(setting, tau):
    """The top comparator in calibration, its residue input stepping as the core's does, with the
    crossing of the tap difference swept about the strobe by bisection."""
    clock = setting.clock
    top, bottom = reference_levels(setting)
    span = top - bottom
    middle = (top + bottom) / 2
    final = IDEAL_GAIN * span / 4
    strobe = clock.strobe_rise + EDGE
    lead = tau * np.log(1 / (1 - CROSSING))
    return f"""* navmdac model bench: top comparator's decision moment in calibration, {setting.temp} C
{setting.header}
.include {setting.netlist}
.include {ROOT}/bench/harness.inc

* supply, comparator bias as in the comparator bench
* The bias block would give the same decision moment at tt and slow_cold and 0.14 ns less at fast_hot,
* for 30 times the CPU time of this run.
vsupply supply 0 {{vdd}}
rsupply supply vdd 1
iicomp vdd icomp 10u
xicomp icomp icomp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phases and their buffers, calibration on
xphases p1 p1e p2 p2e cal_strobe sample sample_b top top_b navmdac_phases level={{vdd}}
+ period={clock.period:.4e} phase={clock.phase:.4e} strobe_at={clock.strobe_rise:.4e}
xcal vdd 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xclk p1 p1e p2 p2e cal_strobe cal ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b track_in track_in_b track_cal track_cal_b
+ strobe cal_buf cal_buf_b vdd 0 navmdac_clkbuf
.include {ROOT}/bench/clock_wires.inc

* taps 14 and 2 through the ladder, the stage input on the midpoint
vtap_high tap_high_level 0 {bottom + 14 * span / 16:.6f}
rtap_high tap_high_level t14 {CAL_TAP_OHMS}
vtap_low tap_low_level 0 {bottom + 2 * span / 16:.6f}
rtap_low tap_low_level t2 {CAL_TAP_OHMS}
vinput input 0 {middle:.6f}
rinput input vin 200

* The residue starts {lead * 1e9:.3f} ns ahead of its crossing, which lies at the strobe plus v(crossing).
vcrossing crossing 0 0
bresidue_p residue_p 0 v = {middle:.6f} + {final / 2:.6f} * (1 - exp(-max(time - v(crossing) - {strobe - lead:.4e}, 0) / {tau:.4e}))
bresidue_n residue_n 0 v = {middle:.6f} - {final / 2:.6f} * (1 - exp(-max(time - v(crossing) - {strobe - lead:.4e}, 0) / {tau:.4e}))
rresidue_p residue_p altp 100
rresidue_n residue_n altn 100

xcomp vin vin t14 t2 altp altn cal_buf cal_buf_b ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b strobe icomp outp outn vdd 0
+ navmdac_comp
coutp outp 0 6f
coutn outn 0 6f

.option klu
.control
set num_threads=1
save v(outp) v(outn)
let early = {APERTURE_LOW:.4e}
let late = {APERTURE_HIGH:.4e}
let undecided = 0
repeat {APERTURE_STEPS}
  let moment = (early + late) / 2
  alter vcrossing dc = moment
  tran 0.1n {clock.period + 1e-9:.4e} 0 {BLOCK_STEP:.1e}
  set result = $curplot
  setplot const
  let last = length({{$result}}.time) - 1
  let high = {{$result}}.v(outp)[last]
  let low = {{$result}}.v(outn)[last]
  destroy $result
  if abs(high - low) < 0.5 * {setting.vdd:.3f}
    let undecided = undecided + 1
  end
  if high > low
    let early = moment
  else
    let late = moment
  end
end
let aperture_ns = 1e9 * (early + late) / 2
print aperture_ns
print undecided
.endc
.end
"""


def aperture_run(setting, tau):
    """The latest moment, in ns after the strobe, at which the residue may cross the top tap and still pass."""
    found = decks.printed(setting.folder, "aperture", aperture_deck(setting, tau), ("aperture_ns", "undecided"))
    aperture, undecided = found["aperture_ns"][-1], found["undecided"][-1]
    if undecided:
        raise BenchError(f"comparator run: the latch was left undecided in {undecided:g} trials")
    margin = (APERTURE_HIGH - APERTURE_LOW) * 1e9 / 2 ** APERTURE_STEPS
    if not APERTURE_LOW * 1e9 + margin < aperture < APERTURE_HIGH * 1e9 - margin:
        raise BenchError(f"comparator run: the decision moment {aperture:.3f} ns lies at the end of the search")
    return aperture


# the model in Icarus

def run_model(setting, parameters, name, inputs, tops, bottoms, search=False, code=15):
    clock = setting.clock
    folder = setting.folder
    table = folder / f"{name}_inputs.txt"
    table.write_text("".join(f"{vin:.6f} {top:.6f} {bottom:.6f}\n" for vin, top, bottom in zip(inputs, tops, bottoms)))
    overrides = {**parameters, "PERIOD": clock.period * 1e9, "PHASE": clock.phase * 1e9,
                 "STROBE_AT": clock.strobe_rise * 1e9, "SUPPLY": setting.vdd}
    settings = [f"-Pnavmdac_model_tb.{key}={value!r}" for key, value in overrides.items()]
    settings += [f"-Pnavmdac_model_tb.SEARCH={int(search)}", f"-Pnavmdac_model_tb.CODE={code}",
                 f"-Pnavmdac_model_tb.RESET_CYCLES={calibration.RESET_CYCLES}"]
    compiled = folder / f"{name}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "navmdac_model_tb", "-o", str(compiled), *settings,
                            str(TESTBENCH), str(MODEL), str(LOGIC)], capture_output=True, text=True)
    if built.returncode != 0:
        (folder / f"{name}.log").write_text(built.stdout + built.stderr)
        raise BenchError(f"iverilog failed on the model testbench; see {name}.log")
    done = subprocess.run(["vvp", "-n", str(compiled), f"+inputs={table}"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp failed on the model testbench (exit {done.returncode}); see {name}.log")
    return done.stdout


def model_search(setting, parameters):
    inputs = [-conversions.FULL_SCALE] * (calibration.RESET_CYCLES + calibration.SEARCH_CYCLES + 1)
    top, bottom = reference_levels(setting)
    text = run_model(setting, parameters, "model_search", inputs, [top] * len(inputs), [bottom] * len(inputs), search=True)
    return read_search_output(text, setting.clock.period * 1e9)


def model_conversions(setting, parameters, code, groups, measured_runs):
    """The model's residues and codes at the transistor runs' conversions, run by run with the same schedule,
    its references at the pins' levels that the transistor run measured."""
    results = []
    for number, (group, found) in enumerate(zip(groups, measured_runs)):
        inputs, measured = conversions.schedule(group, lead=decks.LEAD_CYCLES)
        top = float(np.mean([one.vrefp for one in found]))
        bottom = float(np.mean([one.vrefn for one in found]))
        text = run_model(setting, parameters, f"model_{number}", inputs, [top] * len(inputs), [bottom] * len(inputs), code=code)
        read = read_model_output(text, measured)
        results += [read[cycle] for cycle in measured]
    return results


# the bench

def write_parameters(folder, parameters):
    lines = [f"{name} {parameters[name]:.6g}" for name in PARAMETER_NAMES]
    (folder / "parameters.txt").write_text("\n".join(lines) + "\n")
    return lines


def stage_points(setting):
    """Both edges of every code's region, 90 mV of a 0.8 V span inside the region's ends, placed on the span
    that the ladder sees between the 20 ohm sources. The calibration bench's points sit on the nominal span,
    and at fast_hot two of them then lie 1.2 mV from a threshold, where the flash's code is a toss-up (design
    notes). MODEL_POINTS=nominal runs those points, as the make target model-nominal does."""
    points = conversions.calibration_points()
    if os.environ.get("MODEL_POINTS", "span") == "nominal":
        return points
    top, bottom = reference_levels(setting)
    scale = (top - bottom) * LADDER_SHARE / (8 * conversions.STEP)
    return [point * scale for point in points]


def core_parameters(setting):
    """The core runs at the block codes and the parameters fitted to them."""
    with concurrent.futures.ThreadPoolExecutor(decks.WORKERS) as pool:
        blocks = list(pool.map(lambda code: block_run(setting, code), BLOCK_CODES))
    parameters = fit_parameters(blocks)
    print("core runs (gain and offset as read, then divided by the part of the step the model covers)")
    print("code  current  gain_read  offset_read_mV  gain     offset_mV  tau_ns  slew_V/ns  crossing_ns")
    for block in blocks:
        print(f"{block.code:4d} {relative_current(block.code):8.3f} {block.gain:10.5f} {block.offset * 1e3:15.3f} "
              f"{block.settled_gain:8.5f} {block.settled_offset * 1e3:10.3f} {block.tau * 1e9:7.3f} {block.slew * 1e-9:10.4f}  "
              f"{block.crossing * 1e9:.3f}")
    return blocks, parameters


def run(setting):
    points = stage_points(setting)
    blocks, parameters = core_parameters(setting)

    # The top comparator decides a little before or after the strobe, and the model's comparator
    # decides on it, so START carries the difference.
    middle_tau = parameters["TAU_TOP"] * relative_current(7) ** -parameters["TAU_POWER"] * 1e-9
    aperture = aperture_run(setting, middle_tau)
    parameters["START"] -= aperture
    print(f"top comparator: passes a residue that crosses its tap up to {aperture:.3f} ns after the strobe")

    # the code that the calibration logic keeps against the model
    kept = model_search(setting, parameters)
    parameters["OFFSET"] = offset_at(blocks, kept.code)
    print(f"model search: code {kept.code}, flag {kept.flag}, {kept.cycles:g} cycles")

    # transistor stage at that code, then the model on the same schedule
    groups = [points[index:index + len(points) // STAGE_RUNS] for index in range(0, len(points), len(points) // STAGE_RUNS)]
    levels = decks.levels_at(setting, setting.temp, kept.code, f"stage{kept.code}_levels")
    with concurrent.futures.ThreadPoolExecutor(min(STAGE_RUNS, decks.WORKERS)) as pool:
        runs = [pool.submit(decks.convert, setting, kept.code, levels, group, f"stage{kept.code}_{number}")
                for number, group in enumerate(groups)]
        measured_runs = [future.result()[0] for future in runs]
    transistor = [one for found in measured_runs for one in found]
    model = model_conversions(setting, parameters, kept.code, groups, measured_runs)
    if len(transistor) != len(points) or len(model) != len(points):
        raise BenchError(f"{len(transistor)} transistor and {len(model)} model conversions, where {len(points)} were asked for")

    differences = [(residue - one.residue) * 1e3 for (residue, _), one in zip(model, transistor)]
    print("conversions at the kept code")
    print("input  vin_mV  code  model_code  residue_mV  model_mV  difference_mV")
    for index, ((residue, code), one, difference) in enumerate(zip(model, transistor, differences)):
        print(f"{index:5d} {one.vin * 1e3:7.1f} {one.code:5d} {code:11d} {one.residue * 1e3:11.2f} {residue * 1e3:9.2f} {difference:14.3f}")
    mismatched = [index for index, ((_, code), one) in enumerate(zip(model, transistor)) if code != one.code]
    if mismatched:
        print(f"note: the model's code differs from the transistors' at inputs {mismatched}")

    print("parameters")
    for line in write_parameters(setting.folder, parameters):
        name = line.split()[0]
        print(f"{line} {UNITS.get(name, '')}".rstrip())
    print(f"aperture_ns = {aperture:.3f}")
    print(f"kept_code = {kept.code}")
    print(f"model_flag = {kept.flag}")
    print(f"agreement_mv = {max(abs(value) for value in differences):.4f}")


def fit(setting):
    """The model bench's fit from the core runs alone, for the planted faults: the parameters, START without
    the comparator's decision moment, and the gain at trim 15."""
    _, parameters = core_parameters(setting)
    print("parameters from the core runs")
    for name in FITTED_NAMES:
        print(f"{name} {parameters[name]:.6g} {UNITS.get(name, '')}".rstrip())
    print(f"tau_trim15_ns = {parameters['TAU_TOP']:.4f}")
    print(f"slew_trim15_v_per_ns = {parameters['SLEW_TOP']:.4f}")
    print(f"gain_trim15 = {model_gain(parameters, 15):.5f}")


def main():
    try:
        if sys.argv[1:] == ["fit"]:
            fit(decks.setting_from_environment())
            return
        if sys.argv[1:]:
            raise BenchError(f"unknown arguments {' '.join(sys.argv[1:])}; the bench takes none, or fit")
        run(decks.setting_from_environment())
    except (BenchError, measure.MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
