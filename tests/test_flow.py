"""Flow bench: slack and violation parsing, and the figures"""

import os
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


def test_step_time_of_a_log():
    wall, cpu = flow.parse_step_time((CASES / "flow_step_ok.log").read_text())
    print("step", wall, cpu)
    assert wall == pytest.approx(3723.0)
    assert cpu == pytest.approx(7021.0)


def test_step_time_in_minutes_and_seconds():
    wall, cpu = flow.parse_step_time(
        "Elapsed time: 0:20.49[h:]min:sec. CPU time: user 20.47 sys 0.56 (102%). Peak memory: 191000KB.\n")
    assert wall == pytest.approx(20.49)
    assert cpu == pytest.approx(21.03)


@pytest.mark.parametrize("line", [
    "Elapsed time: 0:20.49[h:]min:sec. CPU time: user 2o.47 sys 0.56 (102%). Peak memory: 1KB.",
    "Elapsed time: 20.49[h:]min:sec. CPU time: user 20.47 sys 0.56 (102%). Peak memory: 1KB.",
    "Elapsed time: 0:x:20[h:]min:sec. CPU time: user 20.47 sys 0.56 (102%). Peak memory: 1KB.",
    "Elapsed time: 0:20.49[h:]min:sec. CPU time: user -20.47 sys 0.56 (102%). Peak memory: 1KB.",
])
def test_a_garbled_step_time_fails(line):
    with pytest.raises(flow.FlowError):
        flow.parse_step_time(line + "\n")


def test_a_step_log_without_one_time_line_fails():
    text = (CASES / "flow_step_ok.log").read_text()
    with pytest.raises(flow.FlowError, match="0 time lines"):
        flow.parse_step_time(text.splitlines()[0])
    with pytest.raises(flow.FlowError, match="2 time lines"):
        flow.parse_step_time(text + text)


def test_step_times_only_of_steps_run_now(tmp_path):
    text = (CASES / "flow_step_ok.log").read_text()
    (tmp_path / "5_2_route.log").write_text(text)
    (tmp_path / "6_report.log").write_text(text.replace("1:02:03", "0:40.00"))
    (tmp_path / "make.log").write_text("make: Nothing to be done.\n")
    os.utime(tmp_path / "5_2_route.log", (1000.0, 1000.0))
    times = flow.step_times(tmp_path, 2000.0)
    print("steps", times)
    assert times == {"6_report": (pytest.approx(40.0), pytest.approx(7021.0))}


def test_a_folder_of_other_inputs_starts_again(tmp_path, monkeypatch):
    sources = tmp_path / "project"
    (sources / "logic").mkdir(parents=True)
    (sources / "logic" / "top.sv").write_text("module top; endmodule\n")
    (sources / "config.mk").write_text("export CORE_UTILIZATION = 45\n")
    paths = [sources / "config.mk", sources / "logic" / "top.sv"]
    monkeypatch.setattr(flow, "ROOT", sources)
    monkeypatch.setattr(flow, "inputs", lambda: paths)
    folder = sources / "build" / "flow"
    messages = []

    # a first run starts an empty folder and stamps it
    flow.prepare(folder, messages.append)
    (folder / "results.odb").write_text("routed\n")
    assert (folder / flow.STAMP).read_text().strip() == flow.input_digest(paths)

    # the same inputs keep the earlier run
    flow.prepare(folder, messages.append)
    assert (folder / "results.odb").is_file()

    # a changed configuration starts again
    (sources / "config.mk").write_text("export CORE_UTILIZATION = 40\n")
    flow.prepare(folder, messages.append)
    print("\n".join(messages))
    assert not (folder / "results.odb").exists()
    assert "same inputs" in messages[0] and "starting again" in messages[1]


def test_a_folder_without_a_stamp_starts_again(tmp_path, monkeypatch):
    sources = tmp_path / "project"
    sources.mkdir()
    (sources / "config.mk").write_text("export CORE_UTILIZATION = 45\n")
    monkeypatch.setattr(flow, "ROOT", sources)
    monkeypatch.setattr(flow, "inputs", lambda: [sources / "config.mk"])
    folder = sources / "build" / "flow"
    (folder / "results").mkdir(parents=True)
    flow.prepare(folder, print)
    assert not (folder / "results").exists()


def test_the_flow_reads_the_logic_and_its_constraints():
    names = [str(path.relative_to(flow.ROOT)) for path in flow.inputs()]
    print("inputs", names)
    assert {"flow/config.mk", "flow/post_cts.tcl", "flow/dq_ctrl_top.sdc", "logic/dq_ctrl_top.sv"} <= set(names)
    assert not any(name.startswith("logic/tb") for name in names)
