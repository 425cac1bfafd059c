"""Crossed corner headers and budgets"""

import json
import math

import pytest

from dqslice import crossings, runbench, spice

EXPECTED = {
    "ss_cold": ("SS", -10, 0.665, 0.475, 1.2, 1.1, 237.6),
    "ff_hot_low": ("FF", 105, 0.665, 0.475, 0.8, 0.9, 242.4),
    "ss_fast_passives": ("SS", 105, 0.665, 0.475, 0.8, 0.9, 237.6),
    "ff_slow_passives": ("FF", -10, 0.735, 0.525, 1.2, 1.1, 242.4),
}


def parse_header(text):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words[0] == ".include":
            values["model"] = words[1].rsplit("/", 1)[1]
        elif words[0] == ".temp":
            values["temp"] = float(words[1])
        elif words[0] == ".param":
            key, value = words[1].split("=")
            values[key] = float(value)
    return values


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_header_carries_the_stated_values(name):
    model, temp, vdd, vddq, res, cap, zq = EXPECTED[name]
    text = crossings.header_text(name, wire_scale=1)
    values = parse_header(text)
    assert text.splitlines()[0] == f"* {name}"
    assert values == {"model": f"7nm_{model}.pm", "temp": temp, "vdd": vdd, "vddq": vddq,
                      "res_scale": res, "cap_scale": cap, "zq_ref_ohm": zq, "wire_scale": 1.0}


def test_only_title_and_temperature_differ_from_the_locked_slow_corner():
    locked = spice.header_text("ss", 1).splitlines()
    crossed = crossings.header_text("ss_cold", 1).splitlines()
    changed = [index for index, (a, b) in enumerate(zip(locked, crossed)) if a != b]
    assert len(locked) == len(crossed)
    assert [crossed[index] for index in changed] == ["* ss_cold", ".temp -10"]


def test_no_crossing_repeats_a_locked_corner():
    locked = {tuple(sorted(parse_header(spice.header_text(name)).items())) for name in spice.corners()}
    for name in crossings.CROSSINGS:
        assert tuple(sorted(parse_header(crossings.header_text(name)).items())) not in locked


@pytest.mark.parametrize("name", ["nokit_cold", "tt", "SS_COLD", ""])
def test_unknown_crossing_raises(name):
    with pytest.raises(crossings.CrossingError):
        crossings.header_text(name)


def test_runbench_rejects_an_unknown_crossing():
    with pytest.raises(SystemExit):
        runbench.main(["benches/ser4_tb.sp", "--crossing", "nokit_hot"])


def test_crossing_outside_the_specification_ranges_raises(monkeypatch):
    monkeypatch.setitem(crossings.CROSSINGS, "nokit_frozen", ("ss", {"temp": -40}))
    with pytest.raises(crossings.CrossingError, match="temp"):
        crossings.header_text("nokit_frozen")


def test_override_of_an_unknown_value_raises(monkeypatch):
    monkeypatch.setitem(crossings.CROSSINGS, "nokit_wide", ("ff", {"nokit_scale": 1.0}))
    with pytest.raises(crossings.CrossingError, match="nokit_scale"):
        crossings.header_text("nokit_wide")


def test_judge_passes_inside_and_misses_outside():
    figures = {"decisions_wrong": 0, "clk_to_q_5mv_ps": 74.9}
    assert [v.passed for v in crossings.judge("sampler_tb", figures)] == [True, True]
    figures = {"decisions_wrong": 1, "clk_to_q_5mv_ps": 150.0}
    assert [v.passed for v in crossings.judge("sampler_tb", figures)] == [False, False]


def test_judge_holds_both_ends_of_a_window():
    good = {"pullup_ohm": 40.0, "pulldown_ohm": 36.0, "odt_ohm": 44.0, "dq_termination_ohm": 39.0,
            "pu_code": 48, "pd_code": 57,
            "pullup_half_lsb_pct": 0.4, "pulldown_half_lsb_pct": 0.5}
    assert all(v.passed for v in crossings.judge("lvstl_drv_dc", good))
    for figure, value in [("pullup_ohm", 20.0), ("odt_ohm", 80.0), ("dq_termination_ohm", 35.0),
                          ("pd_code", 127), ("pu_code", 0)]:
        verdicts = {v.figure: v.passed for v in crossings.judge("lvstl_drv_dc", {**good, figure: value})}
        assert not verdicts[figure]
        assert sum(not passed for passed in verdicts.values()) == 1


def test_judge_range_is_a_floor():
    figures = {"worst_step_ps": 3.0, "fine_step_mean_ps": 1.5, "range_ui": 2.5, "duty_error_worst_ps": -1.2}
    assert all(v.passed for v in crossings.judge("dqs_path_tb", figures))
    verdicts = crossings.judge("dqs_path_tb", {**figures, "range_ui": 0.625})
    assert [v.passed for v in verdicts] == [True, True, False, True]


@pytest.mark.parametrize("duty, passed", [(1.4, True), (-1.4, True), (3.1, False), (-3.1, False)])
def test_judge_holds_a_signed_figure_on_both_sides(duty, passed):
    figures = {"worst_step_ps": 3.0, "fine_step_mean_ps": 1.5, "range_ui": 2.5, "duty_error_worst_ps": duty}
    assert crossings.judge("dqs_path_tb", figures)[-1].passed is passed


@pytest.mark.parametrize("figures", [
    {"decisions_wrong": 0},
    {"decisions_wrong": 0, "clk_to_q_5mv_ps": math.nan},
    {"decisions_wrong": 0, "clk_to_q_5mv_ps": "garbled"},
])
def test_judge_raises_on_missing_or_garbled_figures(figures):
    with pytest.raises((crossings.CrossingError, ValueError)):
        crossings.judge("sampler_tb", figures)


def test_judge_raises_on_a_bench_without_budgets():
    with pytest.raises(crossings.CrossingError):
        crossings.judge("nokit_tb", {"x": 1.0})


def test_main_checks_names_before_any_run(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.main(["--bench", "nokit_tb", "--results", str(tmp_path / "r.json")])
    with pytest.raises(crossings.CrossingError):
        crossings.main(["--bench", "ser4_tb", "--crossing", "nokit_cold", "--results", str(tmp_path / "r.json")])
    assert not (tmp_path / "r.json").exists()


def test_failed_run_is_a_miss_and_the_next_run_goes_ahead(tmp_path, monkeypatch):
    calls = []

    def fake_run(deck, cells, bench, name, folder, wire_scale=1.0):
        calls.append(name)
        if name == "ss_cold":
            error = spice.SpiceError("ngspice exited 1")
            error.cpu_s = 3.5
            raise error
        return {"decisions_wrong": 0, "clk_to_q_5mv_ps": 50.0}, 1.0

    monkeypatch.setattr(crossings, "run_bench", fake_run)
    results = tmp_path / "r.json"
    code = crossings.main(["--bench", "sampler_tb", "--crossing", "ss_cold,ff_hot_low", "--results", str(results)])
    assert code == 1
    assert calls == ["ss_cold", "ff_hot_low"]
    rows = json.loads(results.read_text())
    assert [row["error"] is None for row in rows] == [False, True]
    # the failed run keeps the CPU time it took
    assert [row["cpu_s"] for row in rows] == [3.5, 1.0]
    assert all(verdict["passed"] for verdict in rows[1]["verdicts"])


def test_clean_runs_return_zero(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "run_bench",
                        lambda deck, cells, bench, name, folder, wire_scale=1.0: ({"decisions_wrong": 0, "clk_to_q_5mv_ps": 50.0}, 1.0))
    assert crossings.main(["--bench", "sampler_tb", "--crossing", "ff_hot_low", "--results",
                           str(tmp_path / "r.json")]) == 0


def test_sources_at_a_revision_hold_the_committed_deck_and_cells():
    deck, cells = crossings.sources("ser4_tb", "HEAD")
    assert deck.splitlines()[0] == "ser4 and qclk_buf testbench"
    assert ".subckt ser4 " in cells and ".subckt qclk_buf " in cells


@pytest.mark.parametrize("bench, revision", [("nokit_tb", "HEAD"), ("nokit_tb", None)])
def test_sources_of_a_missing_bench_raise(bench, revision):
    with pytest.raises(crossings.CrossingError):
        crossings.sources(bench, revision)


def test_unknown_revision_raises(tmp_path):
    with pytest.raises(crossings.CrossingError, match="revision"):
        crossings.main(["--bench", "ser4_tb", "--revision", "nokit", "--results", str(tmp_path / "r.json")])
