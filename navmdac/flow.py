"""Runs the stock OpenROAD flow on the calibration logic and prints its slack and violations."""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "navmdac_cal"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
THREADS = 2

NUMBER = r"-?\d+(?:\.\d+)?"


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


# slack of each corner (corners.tcl)

def corner_slacks(text):
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"(\w+) (setup|hold) ({NUMBER})", line.strip())
        if not match:
            raise ReportError(f"unreadable corner slack line: {line.strip()!r}")
        key = (match[1], match[2])
        if key in slacks:
            raise ReportError(f"{match[1]} {match[2]} is given twice")
        slacks[key] = float(match[3])
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"no slack for {', '.join(missing)}")
    return slacks


def worst_slacks(text):
    """Worst setup and hold slack over both corners, in ns."""
    slacks = corner_slacks(text)
    return tuple(min(slacks[corner, check] for corner in CORNERS) for check in CHECKS)


# The flow's own metrics take every corner at once. They must agree with the corner report,
# so that a stale or partial report is caught.
def check_metrics(text, setup, hold):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"unreadable metrics: {error}") from None
    for check, slack in zip(CHECKS, (setup, hold)):
        key = f"finish__timing__{check}__ws"
        value = metrics.get(key)
        if not isinstance(value, (int, float)):
            raise ReportError(f"the metrics have no {key}")
        if abs(value - slack) > 1e-3:
            raise ReportError(f"{key} is {value}, the corner report's worst {slack}")


# violations

def router_violations(log):
    """Violations left by the detailed router, and nets that break the antenna rule after it."""
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise ReportError("the detailed router did not finish")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise ReportError("the router log gives no violation count")
    antennas = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not antennas:
        raise ReportError("the router log gives no antenna check")
    return int(counts[-1]) + int(antennas[-1])


def drc_violations(text):
    """Markers of the KLayout DRC that the flow runs on the final GDS."""
    if not re.fullmatch(r"\d+", text.strip()):
        raise ReportError(f"unreadable DRC count: {text.strip()!r}")
    return int(text.strip())


def cell_count(text):
    """Placed cells less taps and fill."""
    metrics = json.loads(text)
    if "finish__design__instance__count" not in metrics:
        raise ReportError("the metrics have no cell count")
    return metrics["finish__design__instance__count"] - metrics.get("finish__design__instance__count__class:tap_cell", 0)


def folders(work):
    """The flow's reports and logs folders under WORK_HOME."""
    return tuple(work / kind / "sky130hd" / DESIGN / "base" for kind in ("reports", "logs"))


def figures(work):
    reports, logs = folders(work)
    setup, hold = worst_slacks(read(reports / "6_finish_corners.rpt"))
    check_metrics(read(logs / "6_report.json"), setup, hold)
    violations = router_violations(read(logs / "5_2_route.log")) + drc_violations(read(reports / "6_drc_count.rpt"))
    return setup, hold, violations


# the flow

def run_flow(work):
    missing = [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]
    if missing:
        raise ReportError(f"{' and '.join(missing)} not set; the flow needs ORFS and the kit")
    # Only a folder of an earlier run is emptied, so that a wrong --work cannot wipe other files.
    if work.exists():
        if any(work.iterdir()) and not (work / "flow.log").exists():
            raise ReportError(f"{work} holds other files; give a new work folder")
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}", "finish", "drc"]
    log = work / "flow.log"
    start = time.monotonic()
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.monotonic() - start:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU, log {log}")
    if status != 0:
        raise ReportError(f"the flow stopped (make exit {status}), see {log}")


def main():
    parser = argparse.ArgumentParser(description="OpenROAD flow of the calibration logic, run by signoff")
    parser.add_argument("--work", type=Path, help="work folder (default: $SIGNOFF_DIR/orfs)")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    arguments = parser.parse_args()
    work = arguments.work
    if work is None:
        if not os.environ.get("SIGNOFF_DIR"):
            sys.exit("flow: give --work, or run under signoff, which sets SIGNOFF_DIR")
        work = Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    work = work.resolve()

    try:
        if not arguments.reports_only:
            run_flow(work)
        setup, hold, violations = figures(work)
        cells = cell_count(read(folders(work)[1] / "6_report.json"))
    except ReportError as error:
        sys.exit(f"flow: {error}")

    print(f"logic cells: {cells} (taps and fill aside)")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    main()
