import json
import subprocess
import sys

import pytest

from navmdac import flow
from navmdac.flow import ReportError

CORNER_REPORT = """slow setup 13.4716
slow hold 0.6505
fast setup 14.4257
fast hold 0.1708
"""

ROUTER_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = 2.
Viol/Layer        met1
Metal Spacing        2
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
[INFO DRT-0180] Post processing.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

METRICS = {
    "finish__timing__setup__ws": 13.4716,
    "finish__timing__hold__ws": 0.170756,
    "finish__design__instance__count": 86,
    "finish__design__instance__count__class:tap_cell": 30,
}


def corner_report(slow_setup, slow_hold, fast_setup, fast_hold):
    return f"slow setup {slow_setup}\nslow hold {slow_hold}\nfast setup {fast_setup}\nfast hold {fast_hold}\n"


def work_tree(root, corners=CORNER_REPORT, metrics=METRICS, router=ROUTER_LOG, drc="0\n"):
    reports = root / "reports" / "sky130hd" / "navmdac_cal" / "base"
    logs = root / "logs" / "sky130hd" / "navmdac_cal" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_finish_corners.rpt").write_text(corners)
    (reports / "6_drc_count.rpt").write_text(drc)
    (logs / "6_report.json").write_text(json.dumps(metrics))
    (logs / "5_2_route.log").write_text(router)
    return reports, logs


# known reports

def test_known_reports(tmp_path):
    work_tree(tmp_path, drc="3\n")
    assert flow.figures(tmp_path) == (13.4716, 0.1708, 4)


def test_router_count_is_the_last_iteration_and_antennas_add():
    assert flow.router_violations(ROUTER_LOG) == 1


def test_cell_count_leaves_taps_out():
    assert flow.cell_count(json.dumps(METRICS)) == 56


# worst of two corners

@pytest.mark.parametrize("slow, fast, worst", [(1.5, 2.5, 1.5), (2.5, 1.5, 1.5), (-0.2, 0.3, -0.2), (0.3, -0.2, -0.2)])
def test_setup_takes_the_worse_corner(slow, fast, worst):
    assert flow.worst_slacks(corner_report(slow, 9.0, fast, 9.0)) == (worst, 9.0)


@pytest.mark.parametrize("slow, fast, worst", [(0.05, 0.4, 0.05), (0.4, 0.05, 0.05), (-0.01, 0.2, -0.01), (0.2, -0.01, -0.01)])
def test_hold_takes_the_worse_corner(slow, fast, worst):
    assert flow.worst_slacks(corner_report(9.0, slow, 9.0, fast)) == (9.0, worst)


# missing and garbled reports

@pytest.mark.parametrize("name", ["6_finish_corners.rpt", "6_drc_count.rpt", "6_report.json", "5_2_route.log"])
def test_missing_report_fails(tmp_path, name):
    reports, logs = work_tree(tmp_path)
    next(path for path in (reports / name, logs / name) if path.exists()).unlink()
    with pytest.raises(ReportError):
        flow.figures(tmp_path)


@pytest.mark.parametrize("text", [
    "",
    "slow setup 13.4716\nslow hold 0.6505\nfast setup 14.4257\n",
    "slow setup 13.4716\nslow hold 0.6505\nfast setup 14.4257\nfast hold inf\n",
    "slow setup 13.4716\nslow hold 0.6505\nfast setup nan\nfast hold 0.1708\n",
    "slow setup 13.4716\nslow hold 0.6505\nslow hold 0.7\nfast setup 14.4257\nfast hold 0.1708\n",
    "worst slack max 13.47\n",
])
def test_garbled_corner_report_fails(text):
    with pytest.raises(ReportError):
        flow.worst_slacks(text)


def test_metrics_that_disagree_fail(tmp_path):
    work_tree(tmp_path, metrics={**METRICS, "finish__timing__hold__ws": -0.05})
    with pytest.raises(ReportError):
        flow.figures(tmp_path)


@pytest.mark.parametrize("log", [
    "",
    ROUTER_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    ROUTER_LOG.replace("Number of violations", "Number of vias"),
    ROUTER_LOG.replace("[INFO ANT-0002]", "[INFO ANT-0003]"),
])
def test_garbled_router_log_fails(log):
    with pytest.raises(ReportError):
        flow.router_violations(log)


@pytest.mark.parametrize("text", ["", "none\n", "-1\n", "2 3\n"])
def test_garbled_drc_count_fails(text):
    with pytest.raises(ReportError):
        flow.drc_violations(text)


def test_script_prints_no_figure_without_reports(tmp_path):
    run = subprocess.run([sys.executable, "-m", "navmdac.flow", "--work", str(tmp_path), "--reports-only"],
                         capture_output=True, text=True, cwd=flow.ROOT)
    assert run.returncode != 0
    assert "=" not in run.stdout
