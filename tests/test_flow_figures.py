import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "flow"))

import flow_figures  # noqa: E402
from flow_figures import FlowError  # noqa: E402


def case(name):
    return str(CASES / name)


def run_figures(sta, drc="flow_drc_clean.rpt", route="flow_route_clean.log", report="flow_report.log"):
    return flow_figures.figures(case(drc), case(route), case(report), [case(name) for name in sta])


def test_clean_design_known_answer():
    result = run_figures(["flow_sta_slow.rpt", "flow_sta_fast.rpt"])
    assert result["violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(16.250)
    assert result["hold_slack_ns"] == pytest.approx(0.110)
    assert result["setup_slack_slow_ns"] == pytest.approx(17.371)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.587)


def test_worst_slack_in_both_orders():
    forward = run_figures(["flow_sta_slow.rpt", "flow_sta_fast.rpt"])
    backward = run_figures(["flow_sta_fast.rpt", "flow_sta_slow.rpt"])
    assert forward == backward


def test_worst_path_first_or_last_in_a_report():
    slow = flow_figures.read_sta(case("flow_sta_slow.rpt"))
    fast = flow_figures.read_sta(case("flow_sta_fast.rpt"))
    assert slow["setup"] == pytest.approx(17.371)
    assert fast["setup"] == pytest.approx(16.250)


def test_negative_slack_and_electrical_violations():
    result = run_figures(["flow_sta_violated.rpt", "flow_sta_fast.rpt"])
    assert result["setup_slack_ns"] == pytest.approx(-0.250)
    assert result["hold_slack_ns"] == pytest.approx(-0.030)
    assert result["electrical_violations"] == 3
    assert result["violations"] == 3


def test_routing_and_check_counts_add_up():
    result = run_figures(["flow_sta_slow.rpt"], drc="flow_drc_two.rpt", route="flow_route_two.log",
                         report="flow_report_faults.log")
    assert result["drc_violations"] == 2
    assert result["antenna_nets"] == 2
    assert result["unrouted_nets"] == 1
    assert result["placement_failures"] == 1
    assert result["violations"] == 6


@pytest.mark.parametrize("sta", ["flow_sta_garbled.rpt", "flow_sta_no_hold.rpt", "flow_sta_unclocked.rpt",
                                 "flow_sta_wrong_corner.rpt", "flow_sta_sign.rpt", "flow_sta_missing.rpt"])
def test_bad_timing_report_fails(sta):
    with pytest.raises(FlowError):
        run_figures([sta])


def test_same_corner_twice_fails():
    with pytest.raises(FlowError):
        run_figures(["flow_sta_slow.rpt", "flow_sta_slow.rpt"])


@pytest.mark.parametrize("drc, route", [
    ("flow_drc_two.rpt", "flow_route_clean.log"),
    ("flow_drc_clean.rpt", "flow_route_two.log"),
    ("flow_drc_two.rpt", "flow_route_stopped.log"),
    ("flow_drc_missing.rpt", "flow_route_clean.log"),
    ("flow_drc_clean.rpt", "flow_report.log"),
])
def test_bad_routing_report_fails(drc, route):
    with pytest.raises(FlowError):
        run_figures(["flow_sta_slow.rpt"], drc=drc, route=route)


@pytest.mark.parametrize("report", ["flow_report_short.log", "flow_route_two.log", "flow_report_missing.log"])
def test_bad_check_log_fails(report):
    with pytest.raises(FlowError):
        run_figures(["flow_sta_slow.rpt"], report=report)


def test_command_prints_figures_and_fails_on_garbage():
    command = [sys.executable, str(ROOT / "flow/flow_figures.py"), "--drc", case("flow_drc_clean.rpt"),
               "--route-log", case("flow_route_clean.log"), "--report-log", case("flow_report.log"), "--sta"]
    good = subprocess.run(command + [case("flow_sta_slow.rpt"), case("flow_sta_fast.rpt")],
                          capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert "setup_slack_ns = 16.250" in good.stdout.splitlines()
    assert "violations = 0" in good.stdout.splitlines()
    bad = subprocess.run(command + [case("flow_sta_garbled.rpt")], capture_output=True, text=True)
    assert bad.returncode != 0
    assert "unparsed slack line" in bad.stderr
