"""Conversion schedules of the stage and calibration benches, and their judgement from a raw file."""

import argparse
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure

VCM = 0.9
FULL_SCALE = 0.78
STEP = 0.1
THRESHOLD_OFFSET = 0.03
EDGE_OFFSET = 0.09
# the centres of both extreme codes, and a residue of either sign next to the outer thresholds
SHORT_POINTS = (-0.7, 0.43, -0.43, 0.7)

# The swing bench puts the residue at +-0.76 V, where a comparator error at the redundancy's edge sends
# it. A residue of +0.76 V at code 7 or -0.76 V at code 0 would need an input past full scale, so those
# two ends are left out. The flash's offset of 150 mV keeps every decision 40 mV inside its code's
# region, clear of the comparators' own offsets.
SWING_RESIDUE = 0.76
SWING_SHIFT = 0.15

# The 20 ohm reference sources of the benches take about 2 % of the span from the 2 kohm ladder.
LADDER_SHARE = 2000 / 2040


@dataclass(frozen=True)
class Clock:
    """Phase times of one period, in seconds from the p1 rise."""

    period: float

    @property
    def phase(self):
        return 0.47 * self.period if self.period >= 100e-9 else 0.44 * self.period

    @property
    def p1_fall(self):
        return self.phase

    @property
    def p1e_fall(self):
        return self.phase - 1e-9

    @property
    def p2_rise(self):
        return self.period / 2

    @property
    def p2_fall(self):
        return self.period / 2 + self.phase

    @property
    def p2e_fall(self):
        return self.p2_fall - 1e-9

    @property
    def strobe_rise(self):
        # A code whose 0.8 V test step just reaches the tap 0.2 V short of it at the strobe, settling with one
        # pole from p2 + 2.5 ns, is left 6.4 mV short at p2e falling. Loaded by a second stage, the steps start
        # their pole between p2 + 2.4 ns (trim 15) and p2 + 3.6 ns (code 0).
        window = self.p2e_fall - (self.p2_rise + 2.5e-9)
        return self.p2_rise + 2.5e-9 + window * np.log(4) / np.log(0.8 / 6.4e-3)

    @property
    def strobe_fall(self):
        return self.period + 5e-9

    @property
    def capture(self):
        # the correction logic takes d2..d0 on the next p1 rise; 2 ns of hold on top
        return self.period + 2e-9

    def stop(self, cycles):
        """End of a run of so many cycles, past the last code's capture."""
        return cycles * self.period + 0.1 * self.period


def stage_points():
    """Region centres of the eight codes, then 30 mV either side of each threshold."""
    centres = [(2 * code - 7) * STEP for code in range(8)]
    near = [sign * THRESHOLD_OFFSET + (2 * level - 8) * STEP for level in range(1, 8) for sign in (-1, 1)]
    return centres + near


def calibration_points():
    """Both edges of every code's region, so each residue lies near +0.36 V or -0.36 V."""
    return [(2 * code - 7) * STEP + sign * EDGE_OFFSET for code in range(8) for sign in (-1, 1)]


def swing_schedule(lead=1):
    """Inputs, flash offsets and judged cycles of the swing bench. Codes 0 to 6 convert to a residue of
    +SWING_RESIDUE and codes 7 to 1 to -SWING_RESIDUE, alternately, so that every judged residue follows one
    of the other sign. The flash sees each input moved by SWING_SHIFT toward the code's centre. The DAC levels
    are taken on the span that the ladder sees."""
    order = [(-1, 1)]
    for code in range(7):
        order += [(1, code), (-1, 7 - code)]
    inputs = [0.0] * lead + [(2 * code - 7) * STEP * LADDER_SHARE + sign * SWING_RESIDUE / measure.GAIN
                             for sign, code in order]
    shifts = [0.0] * lead + [-sign * SWING_SHIFT for sign, _ in order]
    codes = [code for _, code in order[1:]]
    return inputs, shifts, list(range(lead + 1, len(inputs))), codes


def schedule(points, lead=2):
    """Differential input of each cycle: lead cycles at zero, then each point after a full-scale step from the other end."""
    inputs, measured = [0.0] * lead, []
    for point in points:
        inputs.append(-FULL_SCALE if point >= 0 else FULL_SCALE)
        inputs.append(point)
        measured.append(len(inputs) - 1)
    return inputs, measured


def input_pwl(inputs, clock, start=0.0, edge=0.3e-9, delay=0.5e-9):
    """PWL pairs of vinp and vinn: each cycle's input steps just after its p1 rise."""
    positive, negative = [(0.0, VCM + inputs[0] / 2)], [(0.0, VCM - inputs[0] / 2)]
    for cycle in range(1, len(inputs)):
        moment = start + cycle * clock.period + delay
        for pairs, sign in ((positive, 1), (negative, -1)):
            pairs.append((moment, VCM + sign * inputs[cycle - 1] / 2))
            pairs.append((moment + edge, VCM + sign * inputs[cycle] / 2))
    return positive, negative


def pwl_text(pairs):
    return " ".join(f"{time:.4e} {value:.5f}" for time, value in pairs)


@dataclass(frozen=True)
class StageBench:
    """A stage deck at 10 MS/s: its name, its input points and the cycles at zero ahead of them."""

    name: str
    points: tuple
    lead: int

    def schedule(self):
        return schedule(list(self.points), self.lead)


STAGE_SHORT = StageBench("stage_short", SHORT_POINTS, 2)


def write_stage_input(path, bench=STAGE_SHORT):
    clock = Clock(100e-9)
    inputs, _ = bench.schedule()
    positive, negative = input_pwl(inputs, clock)
    stop = clock.stop(len(inputs))
    command = bench.name.replace("_", "-") + "-input"
    Path(path).write_text(
        f"* Generated by python3 -m navmdac.conversions {command}; do not edit.\n"
        f".param {bench.name}_stop={stop:.4e}\n"
        f"vsource_p source_p 0 pwl({pwl_text(positive)})\n"
        f"vsource_n source_n 0 pwl({pwl_text(negative)})\n")


@dataclass
class Conversion:
    cycle: int
    vin: float
    code: int
    vrefp: float
    vrefn: float
    residue: float


def read_conversions(raw, cycles, clock, start=0.0, vdd=None):
    """The stage's pins at each measured cycle: vin as sampled at p1e falling, references and residue at p2e falling,
    and the code where the correction logic takes it, after the next p1 rise."""
    found = []
    for cycle in cycles:
        base = start + cycle * clock.period
        sampled, settled, captured = base + clock.p1e_fall, base + clock.p2e_fall, base + clock.capture
        vin = measure.sample(raw, "v(vinp)", sampled)[0] - measure.sample(raw, "v(vinn)", sampled)[0]
        supply = vdd if vdd is not None else measure.sample(raw, "v(vdd)", settled)[0]
        bits = [measure.sample(raw, f"v(d{bit})", captured)[0] for bit in (2, 1, 0)]
        code = measure.code_from_bits(*bits, threshold=supply / 2)
        vrefp, vrefn = (measure.sample(raw, f"v({name})", settled)[0] for name in ("vrefp", "vrefn"))
        residue = measure.sample(raw, "v(voutp)", settled)[0] - measure.sample(raw, "v(voutn)", settled)[0]
        found.append(Conversion(cycle, vin, code, vrefp, vrefn, residue))
    return found


def judge(conversions):
    """(worst error in mV, errors in mV) against 4(Vin - Vdac), common offset removed."""
    errors = measure.residue_errors(*(np.array([getattr(one, name) for one in conversions])
                                      for name in ("vin", "code", "vrefp", "vrefn", "residue")))
    value, _ = measure.worst(list(errors))
    return abs(value) * 1e3, errors * 1e3


def report(conversions, errors, stream=None):
    lines = ["cycle  vin_mV  code  ideal_mV  residue_mV  error_mV"]
    for one, error in zip(conversions, errors):
        ideal = measure.ideal_residue(one.vin, one.code, one.vrefp, one.vrefn)
        lines.append(f"{one.cycle:5d} {one.vin * 1e3:7.1f} {one.code:5d} {ideal * 1e3:9.1f} {one.residue * 1e3:11.1f} {error:9.2f}")
    text = "\n".join(lines)
    print(text, file=stream)
    return text


def stage_post(folder, bench=STAGE_SHORT):
    """A stage bench's post step: judge the conversions in the run's raw file."""
    raw = measure.read_raw(Path(folder) / f"{bench.name}.raw")
    _, cycles = bench.schedule()
    conversions = read_conversions(raw, cycles, Clock(100e-9))
    value, errors = judge(conversions)
    report(conversions, errors)
    print(f"residue_error_mv = {value:.4f}")


def main():
    parser = argparse.ArgumentParser(description="conversion schedules and their judgement")
    parser.add_argument("what", choices=["stage-short-input", "stage-short-post"])
    parser.add_argument("path", nargs="?", default="")
    arguments = parser.parse_args()
    bench = STAGE_SHORT
    if arguments.what.endswith("input"):
        write_stage_input(arguments.path or f"bench/{bench.name}_input.inc", bench)
    else:
        stage_post(arguments.path, bench)


if __name__ == "__main__":
    main()
