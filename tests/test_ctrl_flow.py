"""Slack, derates and routing violations as the ctrl_flow bench reads them from the flow's reports."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow" / "ctrl"))

import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402


def path(slack, corner="slow", kind="max", state="MET"):
    return f"""Startpoint: EN (input port clocked by virtual)
Endpoint: B[3] (output port clocked by virtual)
Path Group: virtual
Path Type: {kind}
Corner: {corner}

  Delay    Time   Description
---------------------------------------------------------
   2.00    2.00 ^ input external delay
   0.20    2.68 ^ _04_/X (sg13g2_and2_1)
           2.84   data arrival time
---------------------------------------------------------
           7.80   data required time
          -2.84   data arrival time
---------------------------------------------------------
{slack:>13.2f}   slack ({state})

"""


def test_one_path():
    assert run_flow.worst_slack(path(4.96), "slow", "max") == pytest.approx(4.96, abs=1e-9)


def test_violated_path_is_negative():
    text = path(-0.12, corner="fast", kind="min", state="VIOLATED")
    assert run_flow.worst_slack(text, "fast", "min") == pytest.approx(-0.12, abs=1e-9)


@pytest.mark.parametrize("first, second", [(4.96, 2.48), (2.48, 4.96)])
def test_least_of_two_paths_in_either_order(first, second):
    assert run_flow.worst_slack(path(first) + path(second), "slow", "max") == pytest.approx(2.48, abs=1e-9)


@pytest.mark.parametrize("text", [
    "",
    "No paths found.\n",
    path(4.96).replace("4.96   slack", "4.9x   slack"),
    path(4.96) + path(2.48).replace("2.48   slack", "2.48   slack (?)"),
])
def test_missing_or_garbled_report_fails(text):
    with pytest.raises(FlowError):
        run_flow.worst_slack(text, "slow", "max")


def test_report_of_another_corner_fails():
    with pytest.raises(FlowError):
        run_flow.worst_slack(path(4.96, corner="fast"), "slow", "max")


def test_report_of_another_check_fails():
    with pytest.raises(FlowError):
        run_flow.worst_slack(path(4.96, kind="min"), "slow", "max")


def test_route_violations():
    assert run_flow.route_violations({"detailedroute__route__drc_errors": 0}) == 0
    assert run_flow.route_violations({"detailedroute__route__drc_errors": 3}) == 3


@pytest.mark.parametrize("metrics", [{}, {"detailedroute__route__drc_errors": "3"},
                                     {"detailedroute__route__drc_errors": -1},
                                     {"detailedroute__route__drc_errors": None}])
def test_route_violations_missing_or_garbled_fail(metrics):
    with pytest.raises(FlowError):
        run_flow.route_violations(metrics)


def test_derates():
    text = "create_clock -name virtual -period 10.0000\nset_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert run_flow.derates(text) == (pytest.approx(0.95), pytest.approx(1.05))


@pytest.mark.parametrize("text", ["", "set_timing_derate -early 0.9500\n",
                                  "set_timing_derate -early 0.95\nset_timing_derate -late 1.05\nset_timing_derate -late 1.10\n"])
def test_missing_or_repeated_derates_fail(text):
    with pytest.raises(FlowError):
        run_flow.derates(text)
