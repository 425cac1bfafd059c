"""Link model moved by drift"""

import copy
import json

import numpy as np
import pytest

from dqslice import model

UI = model.UI_PS


def condition(temp_c, vdd, delay, odd, ctle, ohm):
    return dict(temp_c=temp_c, vdd=vdd, delay_ps=delay, odd_ps=odd, ctle_delay_ps=ctle, termination_ohm=ohm)


# a hand table at tt's own point, 25 C and 0.700 V
HAND = dict(codes=[0, 100, 255], conditions=[
    condition(25.0, 0.700, [300.0, 400.0, 560.0], [-5.0, -9.0, -12.0], 11.0, 40.0),
    condition(-10.0, 0.700, [290.0, 386.0, 540.0], [-5.7, -9.7, -12.7], 10.3, 38.0),
    condition(105.0, 0.700, [318.0, 430.0, 600.0], [-3.4, -7.4, -10.4], 12.6, 44.0),
    condition(25.0, 0.665, [314.0, 420.0, 590.0], [-5.2, -9.2, -12.2], 11.5, 40.0),
    condition(25.0, 0.735, [290.0, 386.0, 541.0], [-4.9, -8.9, -11.9], 10.8, 40.5),
], generated_by="hand")
ZERO_V = 0.012


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    """The synthetic tt model's tables as a model file holds them, with a non-zero idle level."""
    path = model.synthetic("tt").to_json(tmp_path_factory.mktemp("drift") / "model_tt.json")
    data = json.loads(path.read_text())
    data["pulses"]["read_zero_v"] = ZERO_V
    return data


def build(tables, drift):
    return model.LinkModel(tables["pulses"], tables["zq"], tables["strobe"], tables["sampler"],
                           tables["corner_params"], tables.get("ctle"), drift=drift)


@pytest.fixture(scope="module")
def hand(tables):
    return build(tables, HAND)


@pytest.fixture(scope="module")
def tt():
    return model.synthetic("tt")


# Interpolation

@pytest.mark.parametrize("code, temp_c, vdd, expected", [
    # at a table code and condition
    (100, 105.0, None, (30.0, 1.6, 1.6, 44.0)),
    (100, -10.0, None, (-14.0, -0.7, -0.7, 38.0)),
    (0, 25.0, None, (0.0, 0.0, 0.0, 40.0)),
    # between table codes: 18 + (30 - 18) 50/100, and 30 + (40 - 30) 62/155
    (50, 105.0, None, (24.0, 1.6, 1.6, 44.0)),
    (162, 105.0, None, (34.0, 1.6, 1.6, 44.0)),
    # between conditions: 30 x 40/80 on the hot side, -14 x 25/35 on the cold side
    (100, 65.0, None, (15.0, 0.8, 0.8, 42.0)),
    (100, 0.0, None, (-10.0, -0.5, -0.5, 40.0 - 2.0 * 25 / 35)),
    # beyond the outer conditions along the nearest segment
    (100, 125.0, None, (37.5, 2.0, 2.0, 45.0)),
    (100, -30.0, None, (-22.0, -0.7 - 0.4, -0.7 - 0.4, 38.0 - 2.0 * 20 / 35)),
    # VDD alone, between and beyond its conditions
    (100, 25.0, 0.665, (20.0, -0.2, 0.5, 40.0)),
    (100, 25.0, 0.735, (-14.0, 0.1, -0.2, 40.5)),
    (100, 25.0, 0.6825, (10.0, -0.1, 0.25, 40.0)),
    (100, 25.0, 0.750, (-20.0, 0.1 + 0.1 * 15 / 35, -0.2 - 0.2 * 15 / 35, 40.5 + 0.5 * 15 / 35)),
    # both parts add
    (100, 105.0, 0.665, (50.0, 1.4, 2.1, 44.0)),
    (100, 65.0, 0.735, (1.0, 0.9, 0.6, 42.5)),
])
def test_drift_at_known_answers(hand, code, temp_c, vdd, expected):
    found = hand.drift_at(code, temp_c, vdd)
    print(f"code {code}, {temp_c} C, {vdd} V: {tuple(round(value, 4) for value in found)}")
    assert found == pytest.approx(expected, abs=1e-9)


def test_drift_at_own_vdd_by_default(hand):
    assert hand.drift_at(100, 105.0) == hand.drift_at(100, 105.0, 0.700)
    assert hand.condition == (25.0, 0.700, False)


def test_vdd_move_needs_a_vdd_condition(tables):
    table = copy.deepcopy(HAND)
    del table["conditions"][3:]
    link = build(tables, table)
    assert link.drift_at(100, 105.0) == pytest.approx((30.0, 1.6, 1.6, 44.0))
    with pytest.raises(model.ModelError, match="no condition with VDD moved"):
        link.drift_at(100, 25.0, 0.665)
    with pytest.raises(model.ModelError, match="no condition with VDD moved"):
        link.moved(25.0, 0.735)


def test_piecewise_ignores_the_order_of_its_points():
    points = [(105.0, 30.0), (-10.0, -14.0), (25.0, 0.0)]
    for order in (points, points[::-1]):
        assert model.piecewise(order, 65.0) == pytest.approx(15.0)
        assert model.piecewise(order, -30.0) == pytest.approx(-22.0)


# The moved model

def test_moved_strobe_follows_the_drift(hand):
    moved = hand.moved(105.0)
    shift = moved.delay_ps - hand.delay_ps
    print(f"at 105 C the strobe moves {shift[0]:.2f}, {shift[100]:.2f} and {shift[255]:.2f} ps "
          f"at codes 0, 100 and 255")
    assert shift[100] == pytest.approx(30.0 - 1.6)
    assert shift[0] == pytest.approx(18.0 - 1.6) and shift[255] == pytest.approx(40.0 - 1.6)
    for code in (0, 37, 100, 201, 255):
        delay, odd, ctle, _ = hand.drift_at(code, 105.0)
        assert shift[code] == pytest.approx(delay - ctle)
        assert moved.odd_ps[code] - hand.odd_ps[code] == pytest.approx(odd)
    even, odd_edge = hand.edges(100, 3)
    moved_even, moved_odd = moved.edges(100, 3)
    assert moved_even - even == pytest.approx(28.4)
    assert moved_odd - odd_edge == pytest.approx(28.4 + 1.6)
    for part in hand.judged_parts():
        assert moved.duty_ps(100, -4, part) - hand.duty_ps(100, -4, part) == pytest.approx(1.6)


def test_moved_model_keeps_everything_else(hand):
    moved = hand.moved(-10.0, 0.735)
    for name in ("pd_node_v", "pu_node_table", "dcc_even_ps", "dcc_odd_ps", "part_codes", "part_odd_ps",
                 "offset_e_mv", "offset_o_mv", "vref_v"):
        assert np.array_equal(getattr(moved, name), getattr(hand, name)), name
    for name in ("zq_ref_v", "vddq", "aperture_ps", "drift_ps", "offset_diff_3sigma_mv", "ctle",
                 "reference_ps", "window_ps", "corner", "loss_db"):
        assert getattr(moved, name) == getattr(hand, name), name
    assert moved.drift is hand.drift
    assert moved.part_dev_ps(200, 3.0) == hand.part_dev_ps(200, 3.0)


@pytest.mark.parametrize("temp_c, ohm", [(105.0, 44.0), (125.0, 45.0), (-10.0, 38.0)])
def test_termination_scales_the_read_pulses(hand, temp_c, ohm):
    gain = (ohm / (ohm + 40.0)) / (40.0 / 80.0)
    moved = hand.moved(temp_c)
    print(f"{temp_c} C: termination {ohm} ohm, read pulses times {gain:.5f}")
    assert moved.drift_at(100, temp_c)[3] == pytest.approx(ohm)
    assert np.allclose(moved.victim.values, gain * hand.victim.values, rtol=1e-12, atol=0)
    for pulse, base in zip(moved.aggressors, hand.aggressors):
        assert np.allclose(pulse.values, gain * base.values, rtol=1e-12, atol=0)
    assert moved.zero_v == pytest.approx(gain * ZERO_V)
    top, bottom = moved.shape()[1:]
    base_top, base_bottom = hand.shape()[1:]
    assert np.allclose(top, gain * base_top) and np.allclose(bottom, gain * base_bottom)


def test_zq_rerun_undoes_the_termination(hand):
    moved = hand.moved(105.0, zq_rerun=True)
    assert np.array_equal(moved.victim.values, hand.victim.values)
    assert all(np.array_equal(pulse.values, base.values) for pulse, base in zip(moved.aggressors, hand.aggressors))
    assert moved.zero_v == ZERO_V
    assert moved.delay_ps[100] - hand.delay_ps[100] == pytest.approx(28.4)
    assert moved.condition == (105.0, 0.700, True)


def test_moved_from_moved_equals_moved_from_base(hand):
    direct = hand.moved(-10.0, 0.665)
    twice = hand.moved(105.0).moved(-10.0, 0.665)
    assert twice.condition == direct.condition == (-10.0, 0.665, False)
    assert twice.base is hand and direct.base is hand
    for name in ("delay_ps", "odd_ps"):
        assert np.array_equal(getattr(twice, name), getattr(direct, name))
    assert np.array_equal(twice.victim.values, direct.victim.values)
    assert twice.zero_v == direct.zero_v
    back = hand.moved(105.0).moved(25.0)
    assert np.array_equal(back.delay_ps, hand.delay_ps) and np.array_equal(back.odd_ps, hand.odd_ps)
    assert np.array_equal(back.victim.values, hand.victim.values)


def test_moved_model_is_not_written(hand, tmp_path):
    with pytest.raises(model.ModelError, match="moved model is not written"):
        hand.moved(105.0).to_json(tmp_path / "moved.json")


def test_moved_rejects_bad_arguments(hand):
    for call, message in ((lambda: hand.moved("hot"), "temp_c is not a number"),
                          (lambda: hand.moved(105.0, float("nan")), "vdd is not finite"),
                          (lambda: hand.moved(105.0, zq_rerun="yes"), "zq_rerun"),
                          (lambda: hand.moved(-1000.0), "termination .* extrapolates"),
                          (lambda: hand.drift_at(256, 25.0), "delay code 256"),
                          (lambda: hand.drift_at(100, None), "temp_c is not a number")):
        with pytest.raises(model.ModelError, match=message):
            call()


def test_zq_only_model_is_not_moved(tables):
    link = model.LinkModel(None, tables["zq"], None, None, tables["corner_params"], drift=HAND)
    with pytest.raises(model.ModelError, match="ZQ tables only"):
        link.moved(105.0)


# Files

def test_drift_table_round_trip(hand, tmp_path):
    path = hand.to_json(tmp_path / "model.json")
    data = json.loads(path.read_text())
    assert data["drift"] == HAND
    again = model.LinkModel.from_json(path)
    for code, temp_c, vdd in ((0, 105.0, None), (162, -30.0, 0.665), (255, 25.0, 0.75)):
        assert again.drift_at(code, temp_c, vdd) == hand.drift_at(code, temp_c, vdd)
    assert json.loads(again.to_json(tmp_path / "again.json").read_text()) == data
    assert model.LinkModel(hand.pulses, data["zq"], data["strobe"], data["sampler"], data["corner_params"],
                           data.get("ctle"), drift=hand.drift).drift.to_dict() == HAND


def test_model_without_drift_loads_and_refuses_to_move(tables, tmp_path):
    data = copy.deepcopy(tables)
    data.pop("drift", None)
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data))
    link = model.LinkModel.from_json(path)
    assert link.drift is None and link.condition is None
    assert "drift" not in json.loads(link.to_json(tmp_path / "again.json").read_text())
    points = {part: link.best_point(part) for part in link.judged_parts()}
    for call in (lambda: link.moved(105.0), lambda: link.drift_at(100, 105.0),
                 lambda: link.drift_margins(points, 105.0), lambda: link.answers(1).move(105.0),
                 lambda: link.answers(1).move()):
        with pytest.raises(model.ModelError, match="no drift table"):
            call()


def garbled(change):
    table = copy.deepcopy(HAND)
    change(table)
    return table


def set_field(index, name, value):
    return lambda table: table["conditions"][index].__setitem__(name, value)


GARBLED = [
    ("codes falling", lambda table: table.__setitem__("codes", [0, 200, 100]), "do not rise"),
    ("codes repeated", lambda table: table.__setitem__("codes", [0, 100, 100]), "do not rise"),
    ("code above 255", lambda table: table.__setitem__("codes", [0, 100, 256]), "drift code 256"),
    ("code below 0", lambda table: table.__setitem__("codes", [-1, 100, 255]), "drift code -1"),
    ("code not whole", lambda table: table.__setitem__("codes", [0, 100.5, 255]), "drift code 100.5"),
    ("codes not from 0", lambda table: table.__setitem__("codes", [10, 100, 255]), "do not run from 0 to 255"),
    ("codes not to 255", lambda table: table.__setitem__("codes", [0, 100, 254]), "do not run from 0 to 255"),
    ("one code", lambda table: table.__setitem__("codes", [0]), "at least two"),
    ("codes missing", lambda table: table.pop("codes"), "missing codes"),
    ("delay short", set_field(2, "delay_ps", [318.0, 430.0]), r"conditions\[2\] delay_ps has 2 values, not 3"),
    ("odd long", set_field(0, "odd_ps", [-5.0, -9.0, -12.0, -13.0]), r"conditions\[0\] odd_ps has 4 values"),
    ("delay not finite", set_field(1, "delay_ps", [290.0, float("nan"), 540.0]), r"conditions\[1\] delay_ps .* not finite"),
    ("odd not numbers", set_field(1, "odd_ps", ["a", "b", "c"]), r"conditions\[1\] odd_ps is not a list of numbers"),
    ("ctle infinite", set_field(3, "ctle_delay_ps", float("inf")), r"conditions\[3\] ctle_delay_ps is not finite"),
    ("temperature text", set_field(2, "temp_c", "hot"), r"conditions\[2\] temp_c is not a number"),
    ("vdd a flag", set_field(4, "vdd", True), r"conditions\[4\] vdd is a flag"),
    ("vdd negative", set_field(4, "vdd", -0.735), r"conditions\[4\] vdd -0.735 is not positive"),
    ("termination zero", set_field(1, "termination_ohm", 0.0), r"conditions\[1\] termination_ohm 0 is not positive"),
    ("termination negative", set_field(0, "termination_ohm", -40.0), r"conditions\[0\] termination_ohm -40"),
    ("field missing", lambda table: table["conditions"][2].pop("ctle_delay_ps"), r"conditions\[2\] has no ctle_delay_ps"),
    ("condition not a table", lambda table: table["conditions"].__setitem__(1, [1, 2]), r"conditions\[1\] has no temp_c"),
    ("no conditions", lambda table: table.__setitem__("conditions", []), r"no conditions, so not even conditions\[0\]"),
    ("conditions missing", lambda table: table.pop("conditions"), "missing conditions"),
    ("no temperature move", lambda table: table.__setitem__("conditions", table["conditions"][:1] + table["conditions"][3:]),
     "no condition that moves the temperature"),
    ("own point alone", lambda table: table.__setitem__("conditions", table["conditions"][:1]),
     "no condition that moves the temperature"),
    ("both moved", set_field(4, "temp_c", 105.0), r"conditions\[4\] moves both the temperature and VDD"),
    ("neither moved", set_field(2, "temp_c", 25.0), r"conditions\[2\] moves neither"),
    ("point repeated", set_field(2, "temp_c", -10.0), r"conditions\[2\] repeats the point -10 C"),
    ("own point off the corner's temperature", set_field(0, "temp_c", 30.0),
     r"conditions\[0\] has temp 30, not the corner's own 25"),
    ("own point off the corner's VDD", set_field(0, "vdd", 0.665), r"conditions\[0\] has vdd 0.665, not the corner's own 0.7"),
    ("generated_by not text", lambda table: table.__setitem__("generated_by", 5), "generated_by is not text"),
]


@pytest.mark.parametrize("name, change, message", GARBLED, ids=[item[0] for item in GARBLED])
def test_garbled_drift_table_fails(tables, tmp_path, name, change, message):
    table = garbled(change)
    with pytest.raises(model.ModelError, match=message):
        build(tables, table)
    data = dict(tables, drift=table)
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match=message):
        model.LinkModel.from_json(path)


def test_drift_table_must_be_a_table(tables):
    with pytest.raises(model.ModelError, match="missing codes"):
        build(tables, [0, 100, 255])


# Answers on the moved model

def slip_at(link, delay):
    even, _ = link.edges(delay)
    return int(np.floor((even - link.window_ps) / UI)) % 2


def test_answers_move_from_the_trained_model(tt):
    answers = tt.answers(5)
    assert answers.condition == (25.0, 0.700, False) and answers.model is tt
    base_waves = answers.waves()

    answers.move(105.0)
    gain = model.termination_divider(42.5) / model.termination_divider(40.1)
    print(f"moved to {answers.condition}, read pulses times {gain:.5f}")
    assert answers.condition == (105.0, 0.700, False)
    assert answers.base_model is tt and answers.model.base is tt
    assert np.array_equal(answers.model.delay_ps, tt.moved(105.0).delay_ps)
    moved_waves = answers.waves()
    for (time, volts), (base_time, base_volts) in zip(moved_waves, base_waves):
        assert np.array_equal(time, base_time)
        assert np.allclose(volts, gain * base_volts, rtol=1e-12, atol=0)

    # every move starts from the trained model, and None is the corner's own value
    answers.move(vdd=0.665, zq_rerun=True)
    assert answers.condition == (25.0, 0.665, True)
    assert np.array_equal(answers.model.delay_ps, tt.moved(25.0, 0.665).delay_ps)
    assert answers.waves()[0][1] == pytest.approx(base_waves[0][1])
    answers.move()
    assert answers.condition == (25.0, 0.700, False)
    assert np.array_equal(answers.model.delay_ps, tt.delay_ps)


def test_answers_read_the_pattern_only_where_the_moved_model_trains(tt):
    part = -model.PART_SIGMA
    vref, delay, trim = tt.best_point(part)
    answers = tt.answers(5)
    answers.part_sigma = part
    answers.read_slip = slip_at(tt, delay)
    assert answers.training_read(vref, delay, trim) == model.TRAINING_PATTERN

    # the slow part left at its codes loses the pattern once hot on a low supply, and finds
    # it again at the moved model's own best point
    answers.move(105.0, 0.665)
    assert answers.training_read(vref, delay, trim) != model.TRAINING_PATTERN
    moved = answers.model
    vref, delay, trim = moved.best_point(part)
    answers.read_slip = slip_at(moved, delay)
    assert answers.training_read(vref, delay, trim) == model.TRAINING_PATTERN


# Margins with and without tracking

@pytest.fixture(scope="module")
def trained(tt):
    return {part: tt.best_point(part) for part in tt.judged_parts()}


def test_drift_margins_are_the_moved_model_judged(tt, trained):
    found = tt.drift_margins(trained, 105.0)
    assert found == tt.moved(105.0, zq_rerun=True).judged_margins(trained)
    assert tt.drift_margins(trained, 105.0, zq_rerun=False) == tt.moved(105.0).judged_margins(trained)
    assert tt.drift_margins(trained, 105.0, zq_rerun=False)[0] < found[0]
    assert tt.drift_margins(trained, 25.0) == tt.judged_margins(trained)
    assert tt.moved(105.0).drift_margins(trained, 25.0) == tt.judged_margins(trained)


@pytest.mark.parametrize("temp_c", [105.0, -10.0])
def test_untracked_part_loses_its_time_margin(tt, trained, temp_c):
    base_mv, base_ui, base_parts = tt.judged_margins(trained)
    margin_mv, margin_ui, parts = tt.drift_margins(trained, temp_c)
    moved = tt.moved(temp_c)
    tracked = moved.judged_margins({part: moved.best_point(part) for part in tt.judged_parts()})
    print(f"tt trained at 25 C: {base_mv:.2f} mV, {base_ui:.4f} UI; at {temp_c} C untracked "
          f"{margin_mv:.2f} mV, {margin_ui:.4f} UI, retrained {tracked[0]:.2f} mV, {tracked[1]:.4f} UI")

    # each part's time margin falls by about the move at its own trained code
    for part, (vref, delay, trim) in trained.items():
        shift, _, ctle, _ = tt.drift_at(delay, temp_c)
        expected = base_parts[part][1] - abs(shift - ctle) / UI
        print(f"  part {part:+g} at code {delay}: moved {shift - ctle:+.1f} ps, {parts[part][1]:.4f} UI "
              f"against {expected:.4f}")
        assert parts[part][1] == pytest.approx(expected, abs=0.02)
    assert margin_ui < base_ui - 0.12
    assert tracked[1] > base_ui - 0.01 and tracked[0] > base_mv - 1.0


# Synthetic drift tables

def test_synthetic_tt_drift_has_the_probed_shape(tt):
    move = lambda code, temp_c, vdd=None: tt.drift_at(code, temp_c, vdd)[0]
    print("tt move over -10 to 105 C at codes 0, 128, 255:",
          [round(move(code, 105.0) - move(code, -10.0), 2) for code in (0, 128, 255)])
    assert move(0, 105.0) - move(0, -10.0) == pytest.approx(0.24 * 115)
    assert move(255, 105.0) - move(255, -10.0) == pytest.approx(0.47 * 115)
    assert move(128, 25.0) - move(128, -10.0) == pytest.approx(0.42 * 35, rel=0.01)
    assert move(128, 105.0) - move(128, 25.0) == pytest.approx(0.327 * 80, rel=0.01)
    assert move(0, 25.0, 0.701) == pytest.approx(-0.4) and move(255, 25.0, 0.701) == pytest.approx(-1.0)
    assert move(0, 25.0, 0.665) == pytest.approx(14.0)
    cold, hot = tt.drift_at(128, -10.0), tt.drift_at(128, 105.0)
    assert hot[1] - cold[1] == pytest.approx(0.016 * 115)
    assert hot[2] - cold[2] == pytest.approx(0.02 * 115)
    assert (cold[3], tt.drift_at(128, 25.0)[3], hot[3]) == pytest.approx((39.1, 40.1, 42.5))


@pytest.mark.parametrize("corner, points, scale", [
    ("tt", [(25.0, 0.700), (-10.0, 0.700), (105.0, 0.700), (25.0, 0.665), (25.0, 0.735)], 1.0),
    ("ss", [(105.0, 0.665), (-10.0, 0.665), (105.0, 0.735)], 415.0 / 298.0),
    ("ff", [(-10.0, 0.735), (105.0, 0.735), (-10.0, 0.665)], 227.0 / 298.0),
])
def test_synthetic_drift_at_each_corner(corner, points, scale):
    link = model.synthetic(corner)
    table = link.drift
    assert [(item.temp_c, item.vdd) for item in table.conditions] == points
    assert (link.corner_params["temp"], link.corner_params["vdd"]) == points[0]
    assert list(table.codes) == [0, 64, 128, 192, 255]
    own_temp, own_vdd = points[0]
    heat = link.drift_at(0, 105.0)[0] - link.drift_at(0, -10.0)[0]
    supply = link.drift_at(0, own_temp, 0.735)[0] - link.drift_at(0, own_temp, 0.665)[0]
    print(f"{corner}: code 0 moves {heat:.2f} ps over -10 to 105 C and {supply:.2f} ps over 0.665 to 0.735 V")
    assert heat == pytest.approx(0.24 * 115 * scale)
    assert supply == pytest.approx(-0.4 * 70 * scale)
    assert model.synthetic(corner).drift.to_dict() == table.to_dict()
