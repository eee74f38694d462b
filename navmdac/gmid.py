"""gm/ID tables of the kit's devices, swept in ngspice at the project's corners."""

import argparse
import csv
import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

CORNERS = {
    "tt": ("tt", 27.0),
    "slow_cold": ("ss", -40.0),
    "fast_hot": ("ff", 85.0),
}
DEVICES = {
    "nfet_01v8": "n",
    "nfet_01v8_lvt": "n",
    "pfet_01v8": "p",
    "pfet_01v8_lvt": "p",
}
LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0)
MIN_LENGTH = {"nfet_01v8_lvt": 0.15, "pfet_01v8_lvt": 0.35}
WIDTH = 5.0
VDS = 0.45
COLUMNS = ("vgs", "id", "gm", "gds", "cgg", "vth", "vdsat")


def library():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")


def deck(device, polarity, lengths, process, temp, output):
    """One device of each length on a shared gate, so the kit's models are read once for them all."""
    sign = 1 if polarity == "n" else -1
    devices, saved = [], ["v(g)"]
    for index, length in enumerate(lengths):
        inner = f"m.xdut{index}.msky130_fd_pr__{device}"
        devices.append(f"xdut{index} d{index} g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} ad={WIDTH * 0.29} "
                       f"as={WIDTH * 0.29} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}\n"
                       f"vd{index} d{index} 0 {sign * VDS}")
        saved += [f"i(vd{index})", *(f"@{inner}[{name}]" for name in ("gm", "gds", "cgg", "vth", "vdsat"))]
    body = "\n".join(devices)
    return f"""* gm/ID sweep of {device}
.lib {library()} {process}
.temp {temp}
{body}
vg g 0 0
.control
set num_threads=1
save {" ".join(saved)}
dc vg 0 {sign * 1.8} {sign * 0.01}
wrdata {output} {" ".join(saved)}
.endc
.end
"""


def sweep(device, lengths, corner):
    """{length: rows of vgs, id, gm, gds, cgg, vth and vdsat} over the gate sweep."""
    process, temp = CORNERS[corner]
    polarity = DEVICES[device]
    with tempfile.TemporaryDirectory() as folder:
        output = Path(folder, "sweep.dat")
        Path(folder, "sweep.sp").write_text(deck(device, polarity, lengths, process, temp, output))
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
        if done.returncode != 0 or not output.exists():
            raise RuntimeError(f"ngspice failed on {device} at {corner}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        data = np.loadtxt(output)

    # wrdata repeats the sweep vector before every column
    values = data[:, 1::2]
    if values.shape[1] != 1 + 6 * len(lengths):
        raise RuntimeError(f"{device} at {corner}: {values.shape[1]} columns for {len(lengths)} lengths")
    sign = 1 if polarity == "n" else -1
    vgs = values[:, 0]
    found = {}
    for index, length in enumerate(lengths):
        current, gm, gds, cgg, vth, vdsat = values[:, 1 + 6 * index:7 + 6 * index].T
        found[length] = np.column_stack([sign * vgs, sign * -current, gm, gds, cgg, sign * vth, sign * vdsat])
    return found


def table_path(folder, device, corner):
    return Path(folder, f"{device}_{corner}.csv")


def write_tables(folder, devices=DEVICES, corners=CORNERS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for device in devices:
        for corner in corners:
            with open(table_path(folder, device, corner), "w", newline="") as stream:
                writer = csv.writer(stream)
                writer.writerow(["l_um", "w_um", *COLUMNS])
                lengths = [length for length in LENGTHS if length >= MIN_LENGTH.get(device, 0.15)]
                for length, rows in sweep(device, lengths, corner).items():
                    for row in rows:
                        writer.writerow([length, WIDTH, *(f"{value:.6g}" for value in row)])


def read_table(folder, device, corner):
    """{length: dict of columns}, each column a numpy array over vgs."""
    rows = list(csv.DictReader(open(table_path(folder, device, corner))))
    if not rows:
        raise ValueError(f"{table_path(folder, device, corner)} is empty")
    found = {}
    for length in sorted({float(row["l_um"]) for row in rows}):
        chosen = [row for row in rows if float(row["l_um"]) == length]
        found[length] = {name: np.array([float(row[name]) for row in chosen]) for name in COLUMNS}
    return found


def size(folder, device, corner, length, gm_id, current):
    """Width (um), vgs and gm for a device biased at gm/ID and drain current, at VDS = 0.45 V."""
    columns = read_table(folder, device, corner)[length]
    on = columns["id"] > 1e-12
    ratio = columns["gm"][on] / columns["id"][on]
    order = np.argsort(ratio)
    if not ratio.min() <= gm_id <= ratio.max():
        raise ValueError(f"gm/ID {gm_id} is outside {ratio.min():.3g} to {ratio.max():.3g} for {device} L={length}")
    density = np.interp(gm_id, ratio[order], columns["id"][on][order] / WIDTH)
    vgs = np.interp(gm_id, ratio[order], columns["vgs"][on][order])
    return current / density, vgs, gm_id * current


def main():
    parser = argparse.ArgumentParser(description="sweep the kit's devices into gm/ID tables")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--device", action="append", choices=sorted(DEVICES))
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--size", nargs=5, metavar=("DEVICE", "CORNER", "L", "GM_ID", "ID"),
                        help="print the width for a device at gm/ID and current from existing tables")
    arguments = parser.parse_args()
    if arguments.size:
        device, corner, length, gm_id, current = arguments.size
        width, vgs, gm = size(arguments.out, device, corner, float(length), float(gm_id), float(current))
        print(f"{device} {corner} L={length}: W = {width:.3g} um, VGS = {vgs:.3f} V, gm = {gm * 1e6:.1f} uS")
        return
    write_tables(arguments.out, arguments.device or DEVICES, arguments.corner or CORNERS)


if __name__ == "__main__":
    main()
