"""Input-referred noise of the amplify state: the noise bench's .noise results plus the sampling noise of the drawn input caps."""

import argparse
import os
import re
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
GAIN = 4
# the codes that calibration keeps at the three corners
CODES = (1, 8)
MIM = "sky130_fd_pr__cap_mim_m3_1"
SIDES = {"p": {"topp", "bottomp"}, "n": {"topn", "bottomn"}}
VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
# the kit's res_high_po is a head and a body resistor in a subcircuit
POLY = re.compile(r"^onoise_total_r\..*\.(rbody|rhead)$")


def values(path):
    """name = number lines of an ngspice print."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = VALUE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def input_units(cells):
    """(w, l, multiplier) of every MIM unit between a top plate and its own bottom plate in navmdac_core."""
    text = Path(cells).read_text().replace("\n+", " ")
    units = {side: [] for side in SIDES}
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == "navmdac_core"
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or MIM not in words:
            continue
        nodes = set(words[1:words.index(MIM)])
        settings = dict(word.lower().split("=", 1) for word in words if "=" in word)
        multiplier = float(settings.get("mult", settings.get("m", "1")))
        for side, plates in SIDES.items():
            if nodes == plates:
                units[side].append((float(settings["w"]), float(settings["l"]), multiplier))
    return units


def capacitance(units, area, growth):
    """The kit's MIM capacitance, area times the drawn sides grown by growth (m), sides in um."""
    return sum(area * (w + growth * 1e6) * (l + growth * 1e6) * multiplier for w, l, multiplier in units)


def post(folder):
    folder = Path(folder)
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    units = input_units(folder / "cells.spice")
    if not all(units.values()):
        sys.exit("no input caps found between the top and bottom plates of navmdac_core")

    worst = None
    for code in CODES:
        path = folder / f"noise_code{code}.txt"
        if not path.exists():
            sys.exit(f"code {code}: the noise bench left no result")
        found = values(path)
        if found.get("op_good") != 1 or "onoise_total" not in found:
            sys.exit(f"code {code}: no operating point or no noise result")
        sides = {side: capacitance(units[side], found["v(mim_area)"], found["v(mim_growth)"]) for side in SIDES}
        sampling = sum(BOLTZMANN * kelvin / value for value in sides.values())
        poly = sum(value ** 2 for name, value in found.items() if POLY.match(name))
        if poly <= 0:
            sys.exit(f"code {code}: the poly resistors made no noise")
        amplifier = (found["onoise_total"] / GAIN) ** 2
        total = (amplifier + sampling) ** 0.5
        print(f"code {code}: input caps {sides['p'] * 1e15:.1f} and {sides['n'] * 1e15:.1f} fF, "
              f"sampling {sampling ** 0.5 * 1e6:.1f} uV, amplify state {amplifier ** 0.5 * 1e6:.1f} uV "
              f"(poly resistors {poly ** 0.5 / GAIN * 1e6:.2f} uV), input {total * 1e6:.1f} uV rms")
        worst = total if worst is None else max(worst, total)
    print(f"input_uv = {worst * 1e6:.2f}")


def main():
    parser = argparse.ArgumentParser(description="the noise bench's post step")
    parser.add_argument("folder")
    post(parser.parse_args().folder)


if __name__ == "__main__":
    main()
