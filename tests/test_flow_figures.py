# ==============================================================================
# test_flow_figures.py    Tests of the flow's report reading
# ==============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "scripts" / "flow_figures.py"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_figures  # noqa: E402


def case(name):
    return str(CASES / name)


def figures(route_log, drc_report, setup, hold):
    command = [sys.executable, str(SCRIPT),
               "--route-log", case(route_log), "--drc-report", case(drc_report),
               "--setup", *map(case, setup), "--hold", *map(case, hold)]
    return subprocess.run(command, capture_output=True, text=True)


# Known answer

def test_clean_run_prints_three_figures():
    proc = figures("route.log", "route_drc_clean.rpt",
                   ["setup_slow.rpt", "setup_fast.rpt"],
                   ["hold_slow.rpt", "hold_fast.rpt"])
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout.splitlines() == [
        "violations = 0",
        "setup_slack_ns = 29.9760",
        "hold_slack_ns = 0.1920",
    ]


def test_violations_add_router_and_antenna_counts():
    assert flow_figures.violations(case("route_dirty.log"),
                                   case("route_drc_dirty.rpt")) == 3


# Worst of the corners

@pytest.mark.parametrize("order", [1, -1])
def test_worst_setup_either_order(order):
    reports = [case("setup_slow.rpt"), case("setup_fast.rpt")][::order]
    assert flow_figures.worst(reports) == (29.976, "29.9760")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_hold_either_order(order):
    reports = [case("hold_slow.rpt"), case("hold_fast.rpt")][::order]
    assert flow_figures.worst(reports) == (0.192, "0.1920")


def test_worst_path_of_several_groups():
    assert flow_figures.worst_slack(case("hold_fast.rpt"))[0] == pytest.approx(0.192)


def test_negative_slack_stays_negative():
    proc = figures("route.log", "route_drc_clean.rpt",
                   ["setup_slow.rpt"], ["hold_slow.rpt", "hold_violated.rpt"])
    assert proc.returncode == 0, proc.stderr
    assert "hold_slack_ns = -0.0850" in proc.stdout.splitlines()


# Reports that must fail

@pytest.mark.parametrize("report", ["missing.rpt", "no_paths.rpt", "garbled.rpt",
                                    "sign_mismatch.rpt"])
def test_unreadable_timing_report_fails(report):
    proc = figures("route.log", "route_drc_clean.rpt",
                   ["setup_slow.rpt", report], ["hold_slow.rpt"])
    assert proc.returncode != 0
    assert proc.stdout == ""


@pytest.mark.parametrize("route_log, drc_report", [
    ("route_stopped.log", "route_drc_clean.rpt"),
    ("missing.log", "route_drc_clean.rpt"),
    ("route.log", "missing.rpt"),
    ("route.log", "route_drc_dirty.rpt"),
])
def test_unreadable_route_fails(route_log, drc_report):
    proc = figures(route_log, drc_report, ["setup_slow.rpt"], ["hold_slow.rpt"])
    assert proc.returncode != 0
    assert proc.stdout == ""
