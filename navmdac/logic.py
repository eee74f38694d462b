"""Logic bench: the calibration search around the stage model, and the reset test, both in Icarus.

`python3 -m navmdac.logic records` runs the record tables of the model outside CI.
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "rtl" / "navmdac_cal.sv"
MODEL = ROOT / "model" / "navmdac_stage_model.sv"
TIMEOUT_S = 300

RECORD_SOURCES = [ROOT / "tb" / "navmdac_records_tb.sv", ROOT / "tb" / "navmdac_logic_tb.sv", LOGIC, MODEL]
RECORD_CORNERS = ("tt", "slow_cold", "fast_hot")
TRANSFER_INPUTS = 1000
THRESHOLDS = re.compile(r"^thresholds: from below (\S+) V, from above (\S+) V, ideal (\S+) V", re.M)


class BenchError(Exception):
    """A compile or a run of this bench failed, or left no summary to judge."""


def parse_summary(text, name):
    """The count in the one line `name = N` that a testbench ends with."""
    counts = re.findall(rf"^{re.escape(name)} = (\d+)\s*$", text, re.M)
    if len(counts) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(counts)}")
    return int(counts[0])


def run_testbench(folder, top, sources, name):
    executable = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    steps = [
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(executable), *map(str, sources)],
        ["vvp", "-n", str(executable)],
    ]
    text = ""
    for command in steps:
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} {top} ran past {TIMEOUT_S} s") from None
        text += f"$ {' '.join(command)}\n{result.stdout}{result.stderr}"
        log.write_text(text)
        if result.returncode != 0:
            raise BenchError(f"{command[0]} {top} exited with {result.returncode}, see {log}")

    # vvp also exits 0 when the simulation runs out of events before $finish
    count = parse_summary(result.stdout, name)
    if "$finish called" not in result.stdout:
        raise BenchError(f"{top} ended without $finish, see {log}")
    cases = [line for line in result.stdout.splitlines() if line and " = " not in line and "$finish" not in line]
    return count, cases


# records outside CI

def read_parameters(path):
    """Model parameters from lines `NAME value`, skipping comments (#)."""
    parameters = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            name, value = line.split()
            parameters[name] = float(value)
    return parameters


def comparator_offsets(folder, corner):
    """Signed threshold error of the top comparator in each mismatch sample, in V, by sample number."""
    offsets = {}
    for log in (folder / "spec" / "comparator").glob(f"{corner}_sample_*/run.log"):
        found = THRESHOLDS.search(log.read_text())
        if not found:
            raise BenchError(f"no thresholds line in {log}")
        below, above, ideal = map(float, found.groups())
        offsets[int(log.parent.name.rsplit("_", 1)[1])] = (below + above) / 2 - ideal
    if not offsets:
        raise BenchError(f"no comparator samples at {corner} under {folder}")
    return dict(sorted(offsets.items()))


def run_record(folder, name, parameters):
    executable = folder / f"{name}.vvp"
    overrides = [f"-Pnavmdac_records_tb.{key}={value!r}" for key, value in parameters.items()]
    steps = [
        ["iverilog", "-g2012", "-s", "navmdac_records_tb", *overrides, "-o", str(executable),
         *map(str, RECORD_SOURCES)],
        ["vvp", "-n", str(executable)],
    ]
    for command in steps:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
        (folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"{command[0]} {name} failed, see {folder / name}.log")
    if "$finish called" not in result.stdout:
        raise BenchError(f"{name} ended without $finish, see {folder / name}.log")
    executable.unlink()
    return result.stdout


def search_record(folder, name, parameters):
    text = run_record(folder, name, parameters)
    return {key: parse_summary(text, key) for key in ("code", "flag", "cycles")}


def records(arguments):
    out = Path(arguments.out).resolve()
    work = out / "runs"
    work.mkdir(parents=True, exist_ok=True)

    searches, transfers, sources = [], {}, {}
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        for corner in RECORD_CORNERS:
            measured = Path(arguments.model) / corner / "parameters.txt"
            if not measured.exists():
                raise BenchError(f"no model bench parameters at {measured}")
            sources[corner] = str(measured)
            parameters = read_parameters(measured)
            offsets = comparator_offsets(Path(arguments.comparator), corner)

            # the corner's own search, then one for each sample's offset on the top comparator
            nominal = search_record(work, f"{corner}_nominal", parameters)
            for sample, offset in offsets.items():
                future = pool.submit(search_record, work, f"{corner}_sample_{sample}", {**parameters, "OFFSET_7": offset})
                searches.append((corner, sample, offset, future))

            trim = nominal["code"]
            transfers[corner] = (trim, pool.submit(run_record, work, f"{corner}_transfer",
                                                   {**parameters, "TRIM": trim, "INPUTS": TRANSFER_INPUTS}))
            print(f"{corner}: nominal search kept code {trim}, flag {nominal['flag']}, {nominal['cycles']} cycles")

        # search table
        rows = ["corner,sample,offset_mv,code,flag,cycles"]
        for corner, sample, offset, future in searches:
            found = future.result()
            rows.append(f"{corner},{sample},{1000 * offset:.2f},{found['code']},{found['flag']},{found['cycles']}")
        (out / "search.csv").write_text("\n".join(rows) + "\n")

        summary = [f"Searches over the top comparator's offsets in {arguments.comparator}, one a mismatch sample.", "",
                   "| Corner | Parameters | Samples | Offset, mV | Codes kept | Flag high | Most cycles |",
                   "|---|---|---|---|---|---|---|"]
        for corner in RECORD_CORNERS:
            mine = [(offset, future.result()) for name, _, offset, future in searches if name == corner]
            codes = sorted({found["code"] for _, found in mine})
            offsets_mv = [1000 * offset for offset, _ in mine]
            summary.append(f"| {corner} | {sources[corner]} | {len(mine)} | {min(offsets_mv):.1f} to {max(offsets_mv):.1f} "
                           f"| {', '.join(map(str, codes))} | {sum(found['flag'] for _, found in mine)} "
                           f"| {max(found['cycles'] for _, found in mine)} |")

        # transfer tables, ideal residue 4(Vin - Vdac) with the code the model chose
        summary += ["", "Transfer at the code of each corner's own search, against 4(Vin - Vdac) at the code chosen.", "",
                    "| Corner | Trim | Inputs | Worst residue error, mV | Worst at input, V |", "|---|---|---|---|---|"]
        for corner in RECORD_CORNERS:
            trim, future = transfers[corner]
            points = [line.split()[1:] for line in future.result().splitlines() if line.startswith("transfer ")]
            if len(points) != TRANSFER_INPUTS:
                raise BenchError(f"{corner}: {len(points)} transfer points, expected {TRANSFER_INPUTS}")
            lines = ["input_v,code,residue_v,ideal_v,error_mv"]
            worst = (0.0, 0.0)
            for difference, code, residue in points:
                difference, code, residue = float(difference), int(code), float(residue)
                ideal = 4 * (difference - (2 * code - 7) * 0.1)
                error_mv = 1000 * (residue - ideal)
                worst = max(worst, (abs(error_mv), difference))
                lines.append(f"{difference:.6f},{code},{residue:.6f},{ideal:.6f},{error_mv:.3f}")
            (out / f"transfer_{corner}.csv").write_text("\n".join(lines) + "\n")
            summary.append(f"| {corner} | {trim} | {len(points)} | {worst[0]:.2f} | {worst[1]:+.4f} |")

    (out / "records.md").write_text("\n".join(summary) + "\n")
    print("\n".join(summary))


def bench():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("logic bench failed: it runs under signoff, which sets SIGNOFF_DIR", file=sys.stderr)
        sys.exit(1)
    folder.mkdir(parents=True, exist_ok=True)

    try:
        failures, cases = run_testbench(folder, "navmdac_logic_tb",
                                        [ROOT / "tb" / "navmdac_logic_tb.sv", LOGIC, MODEL], "failures")
        unknown, lines = run_testbench(folder, "navmdac_cal_reset_tb",
                                       [ROOT / "tb" / "navmdac_cal_reset_tb.sv", LOGIC], "unknown_outputs")
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)

    print("\n".join(cases + lines))
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", choices=["bench", "records"], default="bench")
    parser.add_argument("--comparator", default="build/records/comparator",
                        help="output folder of a comparator bench run with its mismatch samples")
    parser.add_argument("--model", default="build/records/model/spec/model",
                        help="the model bench's run folder, holding CORNER/parameters.txt")
    parser.add_argument("--out", default="build/records")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args()

    if arguments.run == "bench":
        bench()
        return
    try:
        records(arguments)
    except (BenchError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"records failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
