"""Ladder matching bench: many copies of navmdac_ladder in one operating point, each with its own
mismatch draws, and the residue error that their DAC levels alone would give.

The stage's DAC level for code k is the difference of taps 9 + 2j and 7 - 2j (j = 0..3, either sign through the
crossing), so a tap's error reaches the residue times the gain of 4. The calibration bench removes one offset
over all of its conversions, and this bench removes the mean over the eight codes in the same way."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure
from .decks import mismatched

# The run's time grows with the square of the copies (25: 6 CPU-seconds, 100: 90), so CI takes 25 a
# sample and the records outside CI 200.
COPIES = 200
TAPS = [1, 3, 5, 7, 9, 11, 13, 15]
# taps 3 and 13 are the ports caln and calp, the others inner nets of the ladder
NAMES = {3: "caln", 13: "calp"}


def deck(header, netlist, copies):
    lines = [f"* navmdac ladder matching, {copies} copies", header, f".include {netlist}",
             "vrefp vrefp 0 {vrefp}", "vrefn vrefn 0 {vrefn}", "vsupply vdd 0 {vdd}"]
    for copy in range(copies):
        lines.append(f"x{copy} vrefp vrefn t2_{copy} t4_{copy} t6_{copy} t8_{copy} t10_{copy} t12_{copy} t14_{copy} "
                     f"calp_{copy} caln_{copy} 0 vdd 0 vdd 0 vdd 0 vdd dach_{copy} dacl_{copy} vdd 0 navmdac_ladder")
    saved = " ".join(f"v({NAMES[tap]}_{copy})" if tap in NAMES else f"v(x{copy}.t{tap})"
                     for copy in range(copies) for tap in TAPS)
    lines += [".control", "set num_threads=1", "op", f"wrdata taps.txt {saved}", "print v(vrefp) v(vrefn)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def errors_mv(taps, vrefp, vrefn):
    """Worst residue error in mV of each copy from its taps (copies x 8, taps 1, 3, ..., 15)."""
    ideal = vrefn + (vrefp - vrefn) * np.array(TAPS) / 16
    error = taps - ideal
    # code pairs (9, 7), (11, 5), (13, 3), (15, 1): columns (4, 3), (5, 2), (6, 1), (7, 0)
    level = np.stack([error[:, 4 + j] - error[:, 3 - j] for j in range(4)], axis=1)
    residue = measure.GAIN * np.concatenate([level, -level], axis=1)
    residue -= residue.mean(axis=1, keepdims=True)
    return np.abs(residue).max(axis=1) * 1e3


def main():
    parser = argparse.ArgumentParser(description="ladder matching bench, run by signoff")
    parser.add_argument("--copies", type=int, default=COPIES)
    copies = parser.parse_args().copies
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        sys.exit(f"the ladder bench runs under signoff, which sets {missing}")
    if not mismatched(header):
        sys.exit("the ladder bench needs a mismatch sample: its header has no MC_MM_SWITCH=1")
    (folder / "ladder.sp").write_text(deck(header, netlist, copies))
    run = subprocess.run(["ngspice", "-b", "ladder.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ladder.log").write_text(run.stdout + run.stderr)
    table = folder / "taps.txt"
    if run.returncode or not table.is_file():
        sys.exit(f"ladder run failed (exit {run.returncode}), see {folder / 'ladder.log'}")
    values = np.loadtxt(table)
    # wrdata writes each vector as an (index, value) pair
    taps = np.atleast_1d(values)[1::2].reshape(copies, len(TAPS))
    refs = dict(line.split(" = ") for line in run.stdout.splitlines() if line.startswith(("v(vrefp) =", "v(vrefn) =")))
    if len(refs) != 2:
        sys.exit("ladder run printed no reference levels")
    worst = errors_mv(taps, float(refs["v(vrefp)"]), float(refs["v(vrefn)"]))
    print(f"copies = {copies}")
    print(f"dac_error_median_mv = {np.median(worst):.4f}")
    print(f"dac_error_mv = {worst.max():.4f}")


if __name__ == "__main__":
    main()
