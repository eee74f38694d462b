"""Stage benches at a fixed trim: the conversions of the function rows, and the full-swing conversions."""

import argparse
import sys

from . import conversions, measure
from .decks import LEAD_CYCLES, BenchError, converted_apart, fixed, levels_at, setting_from_environment, simulate

# The stage bench holds trim 15 and spreads its 22 conversions over two runs.
STAGE_CODE = 15
STAGE_RUNS = 2

# A swing conversion must land within this of +-0.76 V, or the bench did not judge the whole swing.
SWING_TOLERANCE = 0.1


def stage(setting):
    """The 22 conversions at trim 15, each after a full-scale step, in a few runs side by side."""
    points = conversions.stage_points()
    results = converted_apart(setting, STAGE_CODE, points, -(-len(points) // STAGE_RUNS), "stage")
    error_mv, errors = conversions.judge(results)
    conversions.report(results, errors)
    print(f"residue_error_mv = {error_mv:.4f}")


def reached(results, codes):
    """A BenchError unless every conversion kept its planned code and a residue near the swing's end."""
    if len(results) != len(codes):
        raise BenchError(f"{len(results)} conversions read, where {len(codes)} were planned")
    for one, code in zip(results, codes):
        if one.code != code or abs(abs(one.residue) - conversions.SWING_RESIDUE) > SWING_TOLERANCE:
            raise BenchError(f"cycle {one.cycle}: code {one.code} and residue {one.residue * 1e3:.1f} mV, where code "
                             f"{code} and +-{conversions.SWING_RESIDUE * 1e3:.0f} mV were planned")


def swing(setting):
    """Fourteen conversions at trim 15 to residues of alternate sign at both ends of the swing, in one run.
    Sources in series with the flash's inputs, in a copy of the stage netlist, move the code only: the
    amplifier still samples the input itself."""
    inputs, shifts, measured, codes = conversions.swing_schedule(LEAD_CYCLES)
    levels = levels_at(setting, setting.temp, STAGE_CODE, "swing_levels")
    raw = simulate(setting.folder, "swing", fixed(setting, setting.temp, inputs, STAGE_CODE, "swing", levels, shift=shifts))
    results = conversions.read_conversions(raw, measured, setting.clock)
    error_mv, errors = conversions.judge(results)
    conversions.report(results, errors)
    reached(results, codes)
    print(f"swing_v = {min(abs(one.residue) for one in results):.4f}")
    print(f"residue_error_mv = {error_mv:.4f}")


def main():
    parser = argparse.ArgumentParser(description="stage benches at a fixed trim, run by signoff")
    parser.add_argument("bench", nargs="?", choices=["stage", "swing"], default="stage")
    arguments = parser.parse_args()
    try:
        (swing if arguments.bench == "swing" else stage)(setting_from_environment())
    except (BenchError, measure.MeasureError) as error:
        print(f"{arguments.bench} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
