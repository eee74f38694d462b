"""Datasheet tables and plots from a finished sign-off run: doc/datasheet_results.rst and doc/*.png."""

import argparse
import csv
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import gdstk
import matplotlib
import numpy as np

from . import conversions, measure

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "fast_hot")
CORE_SUFFIX = " (drawn core alone)"

# where each bench's figures come from; {blocks} becomes how the run simulated its blocks (simulated_blocks)
SOURCE = {
    "stage": "{blocks}",
    "stage_short": "{blocks}",
    "swing": "{blocks}",
    "ladder": "{blocks}",
    "noise": "{blocks}, .noise estimate",
    "model_fit": "{blocks}",
    "calibration": "{blocks}, logic co-simulated",
    "psrr": "{blocks}",
    "loop": "{blocks}",
    "startup": "{blocks}",
    "comparator": "{blocks}",
    "model": "model against {blocks} stage",
    "logic": "model and RTL (Icarus)",
    "flow": "routed logic (OpenROAD)",
}

# the first line that signoff writes into each extracted netlist of a run, and what it means here: the
# project's own extractions are the configurations' extracted keys, which name navmdac.units' netlists only
EXTRACTIONS = {
    "extracted by Magic": "extraction",
    "extracted by the project": "extraction, parallel units merged",
}
NETLIST_HEAD = re.compile(r"^\* (\S+), (.+)$")

# drawn bottom up
LAYERS = [((64, 20), "nwell", "#c8c8a0"), ((65, 20), "diff", "#4a9c4a"), ((65, 44), "tap", "#2f6f2f"),
          ((66, 20), "poly", "#c03030"), ((68, 20), "met1", "#3060c0"), ((69, 20), "met2", "#c060c0"),
          ((70, 20), "met3", "#40a0a0"), ((89, 44), "capm", "#e0a040"), ((71, 20), "met4", "#806040")]

CONVERSION = re.compile(r"^\s*(\d+)\s+(-?[\d.]+)\s+(\d)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s*$")
FIGURE = re.compile(r"^(\w+) = (-?[\d.eE+-]+)\s*$")


class DatasheetError(Exception):
    """A file of the run is missing or does not read as expected."""


@dataclass
class Row:
    name: str
    bench: str
    about: str
    unit: str
    limit: float
    maximum: bool
    stretch: bool
    config: str


def rows_from(paths, config):
    rows = []
    for path in paths:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            maximum = "max" in spec
            rows.append(Row(spec["name"], spec["figure"].split(".")[0], spec.get("about", ""), spec.get("unit", ""),
                            float(spec["max"] if maximum else spec["min"]), maximum, bool(spec.get("stretch")),
                            config))
    return rows


def read_values(path):
    """values.csv of one configuration: {(row, where): value}."""
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    values = {}
    with path.open() as stream:
        for line in csv.DictReader(stream):
            try:
                values[(line["row"], line["where"])] = float(line["value"])
            except (KeyError, ValueError) as error:
                raise DatasheetError(f"{path}: unreadable line {line}") from error
    return values


def worst_at(values, row, corner):
    """The row's worst value among its entries at a corner (samples, loads and temperatures folded), or None."""
    found = [value for (name, where), value in values.items()
             if name == row.name and where.split()[0] == corner]
    if not found:
        return None
    return max(found) if row.maximum else min(found)


def margin(row, value):
    return row.limit - value if row.maximum else value - row.limit


def figures(text):
    return {match[1]: float(match[2]) for match in map(FIGURE.match, text.splitlines()) if match}


def conversion_table(text):
    """The first conversion table of a command log: (vin, error) in mV."""
    table, started = [], False
    for line in text.splitlines():
        match = CONVERSION.match(line)
        if match:
            started = True
            table.append((float(match[2]), float(match[6])))
        elif started:
            break
    if not table:
        raise DatasheetError("no conversion table")
    return np.array(table)


def simulated_blocks(folder):
    """{block: how it was simulated} for one configuration's run, from the netlists that signoff wrote there:
    NAME.spice is an extraction, whose first line names its extractor, and NAME.schematic.spice a schematic."""
    netlists = folder / "netlists"
    paths = sorted(netlists.glob("*.spice"))
    if not paths:
        raise DatasheetError(f"{netlists} holds no netlists")
    found = {}
    for path in paths:
        if path.name.endswith(".schematic.spice"):
            name, how = path.name.removesuffix(".schematic.spice"), "schematic"
        else:
            first = path.read_text(errors="replace").split("\n", 1)[0]
            match = NETLIST_HEAD.match(first)
            if not match or match[2] not in EXTRACTIONS or f"{match[1]}.spice" != path.name:
                raise DatasheetError(f"{path}: first line {first!r} names no extraction of its block")
            name, how = match[1], EXTRACTIONS[match[2]]
        if name in found:
            raise DatasheetError(f"{netlists} holds both a schematic and an extraction of {name}")
        found[name] = how
    return found


def schematic_blocks(blocks):
    return sorted(name for name, how in blocks.items() if how == "schematic")


def blocks_word(blocks):
    """'extracted' when every block of the run was simulated from an extraction, else the schematic ones."""
    schematic = schematic_blocks(blocks)
    if not schematic:
        return "extracted"
    return f"extracted except {', '.join(schematic)} (schematic)"


def blocks_phrase(blocks):
    schematic = schematic_blocks(blocks)
    if not schematic:
        return "simulated from its extraction and none from its schematic"
    return f"simulated from its extraction except {', '.join(schematic)}, from the schematics"


def source(row, blocks):
    return SOURCE[row.bench].format(blocks=blocks_word(blocks[row.config]))


def blocks_table(blocks):
    """How each block was simulated in each configuration's run."""
    configurations = list(blocks)
    names = sorted(set().union(*(found.keys() for found in blocks.values())))
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Block",
             *[f"     - Netlist in the {configuration} run" for configuration in configurations]]
    for name in names:
        lines += [f"   * - {name}", *[f"     - {blocks[configuration].get(name, 'not in the run')}" for configuration in configurations]]
    return lines


def number(value, digits=3):
    return "" if value is None else f"{value:.{digits}g}"


def results_table(rows, values, blocks):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", *[f"     - {corner}" for corner in CORNERS], "     - Least margin",
             "     - Source"]
    for row in rows:
        found = {corner: worst_at(values, row, corner) for corner in CORNERS}
        measured = [value for value in found.values() if value is not None]
        if not measured:
            raise DatasheetError(f"row {row.name} has no value in the run")
        least = min(margin(row, value) for value in measured)
        limit = f"{'at most' if row.maximum else 'at least'} {row.limit:g} {row.unit}".strip()
        if row.stretch:
            limit += " (stretch)"
        lines += [f"   * - {row.name}", f"     - {limit}",
                  *[f"     - {number(found[corner]) or 'n/a'}" for corner in CORNERS],
                  f"     - {number(least)} {row.unit}".rstrip(), f"     - {source(row, blocks)}"]
    return lines


def readme_table(rows, values, blocks, run):
    """The README's results: every row per corner with its limit and source, as a Markdown table."""
    lines = [f"<!-- Generated by python3 -m navmdac.datasheet from {run}; do not edit. -->",
             f"Results of {run}, worst value at each corner over its samples, loads and temperature ends:", "",
             "| Row | Limit | " + " | ".join(CORNERS) + " | Source |", "|---" * (len(CORNERS) + 3) + "|"]
    for row in rows:
        found = [worst_at(values, row, corner) for corner in CORNERS]
        if all(value is None for value in found):
            raise DatasheetError(f"row {row.name} has no value in the run")
        limit = f"{'≤' if row.maximum else '≥'} {row.limit:g} {row.unit}".strip() + (" (stretch)" if row.stretch else "")
        shown = [number(value) + (" (missed)" if value is not None and margin(row, value) < 0 else "") if value is not None
                 else "n/a" for value in found]
        lines.append(f"| {row.name} | {limit} | " + " | ".join(shown) + f" | {source(row, blocks)} |")
    lines.append(README_END)
    return lines


README_START = "<!-- Generated by python3 -m navmdac.datasheet"
README_END = "<!-- end of generated results -->"


def write_readme(path, lines):
    """Put the table in place of the README's generated block, which must be there exactly once."""
    text = path.read_text()
    if text.count(README_START) != 1 or text.count(README_END) != 1:
        raise DatasheetError(f"{path} must hold one generated results block")
    head, rest = text.split(README_START)
    tail = rest.split(README_END)[1]
    path.write_text(head + "\n".join(lines) + tail)


def calibration_table(folder):
    """Code, bias, cycles and flag of each corner's search and of its search at the far temperature end,
    then the same for each mismatch sample that the run holds. CI runs no search at the far end in a sample
    (make cross-mismatch does), so a sample's far-end cells may say so; a corner's may not."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Code kept", "     - Amplifier bias current", "     - Cycles to done", "     - Flag",
             "     - Code kept at the far temperature end", "     - Flag at the far end"]
    runs = [(corner, folder / "calibration" / corner) for corner in CORNERS]
    for corner in CORNERS:
        samples = sorted(folder.glob(f"calibration/{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
        runs += [(f"{corner} sample {path.name.rsplit('_', 1)[1]}", path) for path in samples]
    for name, run in runs:
        log = run / "command.log"
        if not log.exists():
            raise DatasheetError(f"{log} is missing")
        found = figures(log.read_text())
        try:
            lines += [f"   * - {name}", f"     - {found['code']:.0f}", f"     - {found['bias_ua']:.1f} uA",
                      f"     - {found['cycles']:.0f}", f"     - {found['flag']:.0f}"]
            if "sample" in name and "cross_code" not in found and "cross_flag" not in found:
                lines += ["     - not run in CI", "     - not run in CI"]
            else:
                lines += [f"     - {found['cross_code']:.0f}", f"     - {found['cross_flag']:.0f}"]
        except KeyError as missing:
            raise DatasheetError(f"{log} has no {missing}") from None
    return lines


def stamp(figure, run):
    figure.text(0.99, 0.005, f"generated by python3 -m navmdac.datasheet from {run}", ha="right", va="bottom",
                fontsize=6, color="grey")


def plot_residue_errors(folder, run, output):
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for corner, marker in zip(CORNERS, "os^"):
        log = folder / "calibration" / corner / "command.log"
        if not log.exists():
            raise DatasheetError(f"{log} is missing")
        table = conversion_table(log.read_text())
        axes.plot(table[:, 0], table[:, 1], marker, linestyle="none", label=corner)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("residue error (mV)")
    axes.set_title("Residue error after calibration, both edges of every code", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    stamp(figure, run)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_step(folder, run, output):
    """The core's +0.8 V step at trim 15, from the model bench's block runs: the step and its settling error."""
    clock = conversions.Clock(100e-9)
    figure, (step, error) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=100, sharex=True)
    for corner in CORNERS:
        path = folder / "model" / corner / "core15.raw"
        if not path.exists():
            raise DatasheetError(f"{path} is missing")
        raw = measure.read_raw(path)
        time = np.real(raw.time)
        residue = np.real(raw["v(voutp)"]) - np.real(raw["v(voutn)"])
        start, end = clock.period + clock.p2_rise, clock.period + clock.p2e_fall
        inside = (time >= start) & (time <= end)
        if inside.sum() < 10:
            raise DatasheetError(f"{path} holds no step cycle")
        final = residue[inside][-1]
        since = (time[inside] - start) * 1e9

        # The distance to the value at p2e falling dives to zero at its end, so the last 4 ns are left out.
        shown = since <= since[-1] - 4
        step.plot(since[shown], residue[inside][shown], label=corner)
        error.semilogy(since[shown], np.maximum(np.abs(residue[inside][shown] - final), 1e-6) * 1e3, label=corner)
    error.axhline(1.0, color="grey", linewidth=0.5)
    step.set_ylabel("residue (V)")
    error.set_ylabel("distance to the value\nat p2e falling (mV)")
    error.set_xlabel("time from the p2 rise (ns)")
    step.set_title("Full-scale step of the extracted core, trim 15", fontsize=9)
    step.legend(fontsize=8)
    for axes in (step, error):
        axes.grid(alpha=0.3, which="both")
    stamp(figure, run)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def model_table(folder):
    """Each corner's model parameters, kept code and agreement, from the model bench's run folders."""
    found = {}
    for corner in CORNERS:
        parameters = folder / "model" / corner / "parameters.txt"
        log = folder / "model" / corner / "command.log"
        if not parameters.exists() or not log.exists():
            raise DatasheetError(f"the model bench left no parameters.txt or command.log at {corner}")
        values = {}
        for line in parameters.read_text().splitlines():
            name, value = line.split()
            values[name] = float(value)
        values.update({name.upper(): value for name, value in figures(log.read_text()).items()})
        found[corner] = values
    names = ["GAIN_TOP", "GAIN_POWER", "TAU_TOP", "TAU_POWER", "SLEW_TOP", "SLEW_POWER", "OFFSET", "START",
             "KEPT_CODE", "AGREEMENT_MV"]
    units = {"TAU_TOP": "ns", "SLEW_TOP": "V/ns", "OFFSET": "V", "START": "ns", "AGREEMENT_MV": "mV"}
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Parameter", "     - Unit",
             *[f"     - {corner}" for corner in CORNERS]]
    for name in names:
        if any(name not in values for values in found.values()):
            raise DatasheetError(f"the model bench printed no {name}")
        lines += [f"   * - {name}", f"     - {units.get(name, '')}".rstrip(),
                  *[f"     - {found[corner][name]:.4g}" for corner in CORNERS]]
    return lines


def plot_loop(folder, run, output):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=100, sharex=True)
    for corner in CORNERS:
        path = folder / "loop" / f"{corner}_cload_2p" / "loop_trim15.txt"
        if not path.exists():
            raise DatasheetError(f"{path} is missing")
        data = np.loadtxt(path)
        if data.ndim != 2 or data.shape[1] < 4:
            raise DatasheetError(f"{path} does not hold frequency, gain and phase")
        gain.semilogx(data[:, 0], data[:, 1], label=corner)
        phase.semilogx(data[:, 2], data[:, 3], label=corner)
    gain.axhline(0, color="grey", linewidth=0.5)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("Differential loop of the drawn core, trim 15, 2 pF load", fontsize=9)
    gain.legend(fontsize=8)
    for axes in (gain, phase):
        axes.grid(alpha=0.3, which="both")
    stamp(figure, run)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_layout(gds, run, output):
    if not gds.exists():
        raise DatasheetError(f"{gds} is missing")
    cell = gdstk.read_gds(gds).top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(12, 12 * (y1 - y0) / (x1 - x0) + 0.6), dpi=110)
    for layer, name, color in LAYERS:
        shapes = [polygon.points for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
        axes.add_collection(PolyCollection(shapes, facecolors=color, edgecolors="none", alpha=0.45, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.legend(loc="upper left", ncol=len(LAYERS), fontsize=7, framealpha=0.8)
    axes.set_title("navmdac_core, drawn by layout/navmdac_core.py", fontsize=9)
    stamp(figure, run)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def write(build, doc, run, readme=ROOT / "README.md"):
    signoff = build / "signoff"

    # Both configurations have a phase_margin row, so the drawn core's rows are renamed before the
    # two sets of values meet.
    values = read_values(signoff / "navmdac" / "spec" / "values.csv")
    rows = rows_from([ROOT / "signoff/navmdac.limits.toml", ROOT / "signoff/navmdac.toml"], "navmdac")
    core_rows = rows_from([ROOT / "signoff/navmdac_core.limits.toml"], "navmdac_core")
    blocks = {config: simulated_blocks(signoff / config) for config in ("navmdac", "navmdac_core")}
    for (name, where), value in read_values(signoff / "navmdac_core" / "spec" / "values.csv").items():
        values[(f"{name}{CORE_SUFFIX}", where)] = value
    for row in core_rows:
        row.name += CORE_SUFFIX
    rows += core_rows
    write_readme(readme, readme_table(rows, values, blocks, run))
    stage = signoff / "navmdac" / "spec"
    text = [f".. Generated by python3 -m navmdac.datasheet from {run}; do not edit.", "",
            ".. rubric:: Figures per corner", "", *results_table(rows, values, blocks), "",
            ".. rubric:: Blocks as simulated", "",
            "From the netlists that signoff wrote for each configuration's run. An extraction is Magic's, with "
            "capacitance only (the kit's buffer from the kit's own layout), and \"parallel units merged\" is that "
            "extraction with its parallel unit transistors or fingers merged by navmdac.units.", "",
            *blocks_table(blocks), "",
            ".. rubric:: Calibrated code and amplifier bias", "",
            f"From the calibration bench of the same run, with every block {blocks_phrase(blocks['navmdac'])}, "
            "a second navmdac stage as the load, and the logic co-simulated. The bias current is the bias block's own output at the kept code and "
            "the corner's temperature.", "",
            *calibration_table(stage), "",
            ".. rubric:: Model parameters", "", *model_table(stage), ""]
    (doc / "datasheet_results.rst").write_text("\n".join(text))
    plot_residue_errors(stage, run, doc / "residue_error.png")
    plot_step(stage, run, doc / "step.png")
    plot_loop(signoff / "navmdac_core" / "spec", run, doc / "loop_gain.png")
    plot_layout(build / "layout" / "navmdac_core.gds", run, doc / "navmdac_core_layout.png")


def main():
    parser = argparse.ArgumentParser(description="datasheet tables and plots from a finished sign-off run")
    parser.add_argument("--build", type=Path, default=ROOT / "build", help="the run's build folder")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    parser.add_argument("--run", required=True, help="the run's name, as the files will cite it")
    arguments = parser.parse_args()
    write(arguments.build, arguments.doc, arguments.run)


if __name__ == "__main__":
    main()
