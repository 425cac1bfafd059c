"""Flow bench: slack and violation parsing, and the figures"""

from pathlib import Path

import pytest

from dqslice import flow

CASES = Path(__file__).resolve().parent / "cases"


def test_slacks_of_each_check_and_corner():
    slacks = flow.parse_slacks((CASES / "flow_timing_ok.log").read_text())
    print("slacks", slacks)
    assert slacks == {("setup", "slow"): 12.5, ("hold", "slow"): 31.25,
                      ("setup", "fast"): 140.0, ("hold", "fast"): 4.75}


def test_figures_take_the_worse_corner_in_ns():
    found = flow.figures({("setup", "slow"): 12.5, ("setup", "fast"): 140.0,
                          ("hold", "slow"): 31.25, ("hold", "fast"): 4.75}, 0)
    print("figures", found)
    assert found["setup_slack_ns"] == pytest.approx(0.0125)
    assert found["hold_slack_ns"] == pytest.approx(0.00475)
    assert found["route_violations"] == 0


@pytest.mark.parametrize("slow, fast, worst", [(-30.0, 20.0, -0.030), (20.0, -30.0, -0.030)])
def test_figures_pick_the_worst_in_either_order(slow, fast, worst):
    found = flow.figures({("setup", "slow"): slow, ("setup", "fast"): fast,
                          ("hold", "slow"): fast, ("hold", "fast"): slow}, 3)
    assert found["setup_slack_ns"] == pytest.approx(worst)
    assert found["hold_slack_ns"] == pytest.approx(worst)
    assert found["route_violations"] == 3


def test_a_missing_corner_fails():
    text = (CASES / "flow_timing_ok.log").read_text().replace("flow_slack hold fast 4.750\n", "")
    with pytest.raises(flow.FlowError, match="hold at fast"):
        flow.parse_slacks(text)


@pytest.mark.parametrize("value", ["INF", "-INF", "nan", "12..5", "none", "1e+30", "-1000000000000000019884624838656.000"])
def test_a_garbled_or_unbounded_slack_fails(value):
    text = (CASES / "flow_timing_ok.log").read_text().replace("setup slow 12.500", f"setup slow {value}")
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(text)


def test_a_slack_printed_twice_fails():
    text = (CASES / "flow_timing_ok.log").read_text() + "flow_slack setup slow 1.0\n"
    with pytest.raises(flow.FlowError, match="twice"):
        flow.parse_slacks(text)


def test_an_unknown_corner_fails():
    text = (CASES / "flow_timing_ok.log").read_text() + "flow_slack setup typical 1.0\n"
    with pytest.raises(flow.FlowError, match="unknown"):
        flow.parse_slacks(text)


def test_violations_after_the_last_iteration():
    assert flow.parse_violations((CASES / "flow_route_ok.log").read_text()) == 0
    unfinished = (CASES / "flow_route_ok.log").read_text().replace("violations = 0.", "violations = 5.")
    assert flow.parse_violations(unfinished) == 5


def test_a_route_log_without_a_count_fails():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.parse_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_a_missing_flow_fails(monkeypatch):
    monkeypatch.setenv("FLOW_HOME", "/nonexistent/flow")
    with pytest.raises(flow.FlowError, match="no OpenROAD flow"):
        flow.flow_home()
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(flow.FlowError):
        flow.flow_home()
