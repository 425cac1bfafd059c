"""Drift after training"""

import json
import re
import threading
import time
from pathlib import Path

import numpy as np
import pytest

from dqslice import common, ctle, drift, impedance, spice, strobe

TT = spice.header_text("tt")
FIGURE_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


# Moved headers

def test_moved_header_appends_the_moved_lines_last():
    moved = drift.moved_header(TT, temp_c=-10, vdd=0.735)
    assert moved.startswith(TT)
    assert moved[len(TT):] == ".temp -10\n.param vdd=0.735\n"
    assert drift.moved_header(TT, vdd=0.665)[len(TT):] == ".param vdd=0.665\n"
    assert drift.moved_header(TT) == TT
    assert drift.moved_header(TT.rstrip("\n"), temp_c=105).endswith(".param zq_ref_ohm=240.0\n.temp 105\n")


@pytest.mark.parametrize("temp_c, vdd", [(float("nan"), None), (None, -0.7), ("warm", None), (None, float("inf"))])
def test_moved_header_refuses_bad_values(temp_c, vdd):
    with pytest.raises(drift.DriftError):
        drift.moved_header(TT, temp_c, vdd)


def test_moved_header_needs_a_header():
    with pytest.raises(drift.DriftError):
        drift.moved_header("", temp_c=105)


def test_header_readers_take_the_last_value():
    moved = drift.moved_header(TT, temp_c=105, vdd=0.665)
    params = common.header_params(moved)
    assert (params["temp"], params["vdd"], params["vddq"]) == (105.0, 0.665, 0.5)
    assert strobe.header_values(moved)["vdd"] == 0.665


# Conditions

def test_conditions_of_each_corner():
    assert drift.conditions(TT) == [(25.0, 0.7), (-10.0, 0.7), (105.0, 0.7), (25.0, 0.665), (25.0, 0.735)]
    assert drift.conditions(spice.header_text("ss")) == [(105.0, 0.665), (-10.0, 0.665), (105.0, 0.735)]
    assert drift.conditions(spice.header_text("ff")) == [(-10.0, 0.735), (105.0, 0.735), (-10.0, 0.665)]


def test_every_locked_corner_has_its_conditions():
    for name, entry in spice.corners().items():
        own = drift.conditions(spice.header_text(name))[0]
        assert own == (pytest.approx(entry["temp"]), pytest.approx(entry["vdd"]))


def test_conditions_follow_the_last_vdd_and_temperature():
    # a tt header moved to the slow corner's point is measured as the slow corner
    twice = drift.moved_header(TT, temp_c=105, vdd=0.665)
    assert twice.count(".param vdd=") == 2
    assert drift.conditions(twice)[0] == (105.0, 0.665)
    with pytest.raises(drift.DriftError):
        drift.conditions(drift.moved_header(TT, vdd=0.665))


@pytest.mark.parametrize("header", [
    TT.replace(".param vdd=0.7", ".param vdd=0.7x"),
    TT.replace(".temp 25", ".temp"),
    TT.replace(".temp 25\n", ""),
    TT.replace(".param vdd=0.7\n", ""),
    "",
])
def test_conditions_refuse_a_garbled_header(header):
    with pytest.raises(drift.DriftError):
        drift.conditions(header)


def test_condition_names_and_the_far_point():
    points = drift.conditions(TT)
    assert [drift.condition_tag(point, points[0]) for point in points] == ["own", "tm10", "t105", "v665", "v735"]
    assert drift.condition_tag((-10.0, 0.665), points[0]) == "tm10_v665"
    assert drift.far_condition(points) == (-10.0, 0.7)
    assert drift.far_condition(drift.conditions(spice.header_text("ff"))) == (105.0, 0.735)
    with pytest.raises(drift.DriftError):
        drift.far_condition([(25.0, 0.7), (25.0, 0.665)])


def test_header_at_moves_only_what_differs():
    assert drift.header_at(TT, (25.0, 0.7)) == TT
    assert drift.header_at(TT, (25.0, 0.735))[len(TT):] == ".param vdd=0.735\n"
    assert drift.header_at(TT, (-10.0, 0.7))[len(TT):] == ".temp -10\n"


# Runs side by side

def test_side_by_side_holds_at_most_four_runs():
    running, most, lock = [0], [0], threading.Lock()

    def job(key):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.02)
        with lock:
            running[0] -= 1
        return key

    found = drift.side_by_side({key: (lambda key=key: job(key)) for key in range(10)})
    assert found == {key: key for key in range(10)}
    assert most[0] == drift.WORKERS == 4


# Equaliser group delay

FREQUENCY = np.logspace(7, np.log10(4e10), 145)


def delayed(delay_ps, pole_hz=None, gain=1.0):
    omega = 2 * np.pi * FREQUENCY
    transfer = gain * np.exp(-1j * omega * delay_ps * 1e-12)
    if pole_hz:
        transfer /= 1 + 1j * FREQUENCY / pole_hz
    return transfer


def test_group_delay_of_a_pure_delay():
    assert drift.group_delay_ps(FREQUENCY, delayed(11.3)) == pytest.approx(11.3, abs=1e-6)
    assert drift.group_delay_ps(FREQUENCY, delayed(-4.0)) == pytest.approx(-4.0, abs=1e-6)


def test_group_delay_with_a_pole_and_an_inverted_output():
    # a pole adds (1 / wp) / (1 + (f / fp)^2): 23.87 ps at 2 GHz for a 6 GHz pole
    expected = 8.0 + 1e12 / (2 * np.pi * 6e9) / (1 + (2e9 / 6e9) ** 2)
    found = drift.group_delay_ps(FREQUENCY, delayed(8.0, 6e9, gain=-1.13))
    assert found == pytest.approx(expected, abs=0.02)
    assert expected == pytest.approx(31.87, abs=0.01)


def test_group_delay_across_a_phase_wrap():
    assert drift.group_delay_ps(FREQUENCY, delayed(600.0)) == pytest.approx(600.0, rel=1e-6)


@pytest.mark.parametrize("case", ["nan", "short", "falling", "outside", "zero", "shape"])
def test_group_delay_refuses_bad_input(case):
    frequency, transfer, at_hz = FREQUENCY.copy(), delayed(10.0), 2e9
    if case == "nan":
        transfer[60] = np.nan
    elif case == "short":
        frequency, transfer = frequency[:3], transfer[:3]
    elif case == "falling":
        frequency = frequency[::-1]
    elif case == "outside":
        at_hz = 5e10
    elif case == "zero":
        transfer[np.argmin(np.abs(frequency - 2e9))] = 0
    elif case == "shape":
        transfer = transfer[:-1]
    with pytest.raises(drift.DriftError):
        drift.group_delay_ps(frequency, transfer, at_hz)


def test_one_boost_code_gives_one_ac():
    params = {"vdd": 0.7, "vddq": 0.5}
    levels = np.linspace(0.05, 0.45, ctle.VREF_CODES)
    deck = ctle.ac_deck(params, levels, 64, noise=False, boost_codes=(common.BOOST_DEFAULT,))
    assert deck.count("\nac dec ") == 1 and "wrdata ac_code2.dat" in deck
    assert "\nnoise " not in deck
    with pytest.raises(ctle.CtleError):
        ctle.ac_deck(params, levels, 64, boost_codes=(4,))
    with pytest.raises(ctle.CtleError):
        ctle.ac_deck(params, levels, 64, boost_codes=())


# Impedance

@pytest.mark.parametrize("values, worst", [((38.0, 43.0, 40.5), 43.0), ((43.0, 38.0, 40.5), 43.0),
                                           ((36.5, 42.0, 40.0), 36.5), ((42.0, 36.5, 40.0), 36.5)])
def test_worst_impedance_in_either_order(values, worst):
    assert drift.worst_impedance(values) == worst


@pytest.mark.parametrize("values", [(), (40.0, float("nan")), (40.0, None)])
def test_worst_impedance_refuses_bad_input(values):
    with pytest.raises(drift.DriftError):
        drift.worst_impedance(values)


# Slopes, table and figures

def linear(point):
    """0.3 ps/C and 0.5 ps/mV about 25 C and 0.700 V."""
    return 300.0 + 0.3 * (point[0] - 25.0) + 0.5 * (1e3 * point[1] - 700.0)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_slopes_on_known_numbers(corner):
    points = drift.conditions(spice.header_text(corner))
    per_c, per_mv = drift.slopes(points, [linear(point) for point in points])
    assert per_c == pytest.approx(0.3) and per_mv == pytest.approx(0.5)
    per_c, per_mv = drift.slopes(points, [-linear(point) for point in points])
    assert per_c == pytest.approx(-0.3) and per_mv == pytest.approx(-0.5)


def test_slopes_refuse_points_that_move_nothing():
    with pytest.raises(drift.DriftError):
        drift.slopes([(25.0, 0.7), (25.0, 0.665)], [1.0, 2.0])
    with pytest.raises(drift.DriftError):
        drift.slopes([(25.0, 0.7), (105.0, 0.7)], [1.0])


def ohms(pu=48, pd=57, pullup=40.5, pulldown=39.5, termination=40.1):
    return impedance.Impedance(pu, pd, pullup, pulldown, 41.0, termination)


def known_table(points=None):
    points = points or drift.conditions(TT)
    runs = [{"temp_c": point[0], "vdd": point[1], "delay_ps": [linear(point) + 100 * k for k in range(5)],
             "odd_ps": [-4.0 + 0.01 * (point[0] - 25.0) - k for k in range(5)]} for point in points]
    ctle_delays = [11.3 + 0.02 * (point[0] - 25.0) for point in points]
    terminations = [40.1 + 0.02 * (point[0] - 25.0) for point in points]
    return drift.build_table(drift.DRIFT_CODES, runs, ctle_delays, terminations)


def test_table_has_the_shared_form():
    table = known_table()
    assert table["codes"] == [0, 64, 128, 192, 255]
    assert [(row["temp_c"], row["vdd"]) for row in table["conditions"]] == drift.conditions(TT)
    assert set(table["conditions"][0]) == {"temp_c", "vdd", "delay_ps", "odd_ps", "ctle_delay_ps", "termination_ohm"}
    json.dumps(table)


def test_figures_on_known_numbers():
    table = known_table()
    held = [ohms(termination=row["termination_ohm"]) for row in table["conditions"]]
    figures = drift.drift_figures(table, held, ohms(47, 58, 41.0, 38.2, 38.4))
    assert all(FIGURE_NAME.match(name) for name in figures)
    assert figures["drift_delay_ps_c128_tm10"] == pytest.approx(linear((-10.0, 0.7)) + 200)
    assert figures["drift_delay_ps_c0_own"] == pytest.approx(300.0)
    assert figures["drift_delay_ps_per_c_c128"] == pytest.approx(0.3)
    assert figures["drift_delay_ps_per_mv_c255"] == pytest.approx(0.5)
    assert figures["drift_odd_ps_per_c_c64"] == pytest.approx(0.01)
    assert figures["drift_odd_ps_per_mv_c64"] == pytest.approx(0.0, abs=1e-12)
    assert figures["drift_ctle_delay_ps_per_c"] == pytest.approx(0.02)
    assert figures["drift_termination_ohm_t105"] == pytest.approx(41.7)
    assert figures["drift_termination_ohm_per_c"] == pytest.approx(0.02)
    assert figures["drift_zq_rerun_pulldown_ohm"] == 38.2
    assert figures["drift_impedance_ohm_worst"] == 38.2
    assert (figures["drift_zq_rerun_pu_code"], figures["drift_zq_rerun_pd_code"]) == (47, 58)


@pytest.mark.parametrize("damage", ["no_odd", "short_delay", "nan", "no_codes", "repeated_code", "own_twice",
                                    "negative_ohm"])
def test_garbled_tables_fail(damage):
    table = known_table()
    row = table["conditions"][1]
    if damage == "no_odd":
        del row["odd_ps"]
    elif damage == "short_delay":
        row["delay_ps"] = row["delay_ps"][:-1]
    elif damage == "nan":
        row["ctle_delay_ps"] = float("nan")
    elif damage == "no_codes":
        table["codes"] = []
    elif damage == "repeated_code":
        table["codes"][1] = 0
    elif damage == "own_twice":
        row["temp_c"], row["vdd"] = 25.0, 0.7
    elif damage == "negative_ohm":
        row["termination_ohm"] = -40.0
    with pytest.raises(drift.DriftError):
        drift.check_table(table)


def test_figures_need_one_impedance_a_condition():
    table = known_table()
    with pytest.raises(drift.DriftError):
        drift.drift_figures(table, [ohms()] * 4, ohms())


# Model file

def test_model_codes_refuse_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(drift.DriftError):
        drift.model_codes(tmp_path / "none.json", TT, tmp_path)
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"zq\": ")
    with pytest.raises(drift.DriftError):
        drift.model_codes(garbled, TT, tmp_path)
    garbled.write_text(json.dumps({"corner_params": {}}))
    with pytest.raises(drift.DriftError):
        drift.model_codes(garbled, TT, tmp_path)


def test_model_codes_refuse_another_corner(tmp_path):
    with pytest.raises(drift.DriftError, match="vdd|temp"):
        drift.model_codes(drift.DATA / "model_ss.json", TT, tmp_path)


def test_table_is_added_beside_the_rest(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"corner_params": {"vdd": 0.7}, "zq": {"vddq": 0.5}}))
    drift.add_table(path, known_table(), "python3 -m dqslice.drift --corner tt --model model.json")
    data = json.loads(path.read_text())
    assert data["corner_params"] == {"vdd": 0.7} and data["zq"] == {"vddq": 0.5}
    assert data["drift"]["codes"] == list(drift.DRIFT_CODES)
    assert data["drift"]["generated_by"].startswith("python3 -m dqslice.drift")


# Transistors

@pytest.mark.slow
def test_probe_at_a_moved_temperature(tmp_path):
    # code 0 at tt and pd 57 reads 267.65 ps at 25 C and 285.22 ps at 105 C
    found = drift.strobe_drift(TT, spice.cells_text(), tmp_path, 57, codes=(0,), points=[(105.0, 0.7)])
    print("probe at 105 C:", found)
    assert found[0]["delay_ps"][0] == pytest.approx(285.22, abs=0.1)
    assert found[0]["odd_ps"][0] == pytest.approx(-3.26, abs=0.1)
    assert "\n.temp 105\n" in (tmp_path / "strobe_t105" / "header.spice").read_text()
