"""Link model tests"""

import itertools
import math
import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from dqslice import lane, model

UI = model.UI_PS
LOGIC = Path(__file__).parent.parent / "logic"


def staircase(cursors, dt=1.0, lead_ui=2, tail_ui=4):
    """A pulse that holds cursor k over the whole of UI k, after lead_ui UI of zeros."""
    per_ui = int(UI / dt)
    values = np.zeros((lead_ui + len(cursors) + tail_ui) * per_ui)
    for k, value in enumerate(cursors):
        start = (lead_ui + k) * per_ui
        values[start:start + per_ui] = value
    return values.tolist()


def pulses(victim, aggressors=None, zero_v=0.0, reference_ps=0.0, dt=1.0):
    aggressors = aggressors or [[0.0] * len(victim)] * 2
    return model.Pulses(dt_ps=dt, read_victim=victim, read_aggressors=aggressors,
                        read_zero_v=zero_v, read_reference_ps=reference_ps, write_victim=victim,
                        write_aggressors=aggressors, write_zero_v=zero_v,
                        write_reference_ps=reference_ps, write_latency_ps=0.0)


def with_pulses(base, new_pulses):
    """The synthetic model's tables around other pulses."""
    return model.LinkModel(new_pulses, model.synthetic_zq(0.5, 57, 48), synthetic_strobe(base),
                           synthetic_sampler(base), {"corner": "test"})


def synthetic_strobe(link, **changes):
    tables = model.StrobeTables(delay_ps=link.delay_ps.tolist(), odd_ps=link.odd_ps.tolist(),
                                duty_error_ps_worst=link.duty_error_ps, drift_ps=link.drift_ps,
                                step_ps=1.0, range_ps=float(link.delay_ps[-1]),
                                duty_code=link.duty_code, dcc_even_ps=link.dcc_even_ps.tolist(),
                                dcc_odd_ps=link.dcc_odd_ps.tolist(),
                                part_codes=link.part_codes.tolist(), part_odd_ps=link.part_odd_ps.tolist())
    return replace(tables, **changes)


def with_strobe(base, **changes):
    """The synthetic model with some of its strobe tables replaced."""
    return model.LinkModel(base.pulses, model.synthetic_zq(0.5, 57, 48), synthetic_strobe(base, **changes),
                           synthetic_sampler(base), {"corner": "test"})


def synthetic_sampler(link, **changes):
    tables = model.SamplerTables(offset_e_mv=link.offset_e_mv.tolist(),
                                 offset_o_mv=link.offset_o_mv.tolist(),
                                 offset_diff_3sigma_mv=link.offset_diff_3sigma_mv,
                                 aperture_ps=link.aperture_ps, noise_mv_rms=link.sampler_noise_mv,
                                 vref_v=link.vref_v.tolist(), vref_step_mv_max=1.0)
    return replace(tables, **changes)


@pytest.fixture(scope="module")
def tt():
    return model.synthetic("tt")


# Peak-distortion eye

CURSORS = [0.02, 0.20, 0.05, -0.01, 0.015]        # pre, main, three post
AGGRESSOR1 = [0.003, -0.002, 0.001]
AGGRESSOR2 = [-0.001, 0.002, 0.0]
ZERO = 0.01
WORST_ONE = ZERO + 0.20 - 0.01 - 0.002 - 0.001
WORST_ZERO = ZERO + 0.02 + 0.05 + 0.015 + 0.003 + 0.001 + 0.002


def staircase_pda(cursors, aggressor1, aggressor2):
    victim = model.resample(staircase(cursors), 1.0, "victim")
    aggressors = [model.resample(staircase(x + [0] * (len(cursors) - len(x))), 1.0, "x")
                  for x in (aggressor1, aggressor2)]
    top, bottom = model.pda(victim, aggressors, ZERO)
    main = (2 + 1) * model.GRID + model.GRID // 2       # middle of the main cursor's UI
    return top[main], bottom[main]


def test_pda_known_cursors():
    print("PDA of a staircase pulse with known cursors and two aggressors")
    top, bottom = staircase_pda(CURSORS, AGGRESSOR1, AGGRESSOR2)
    print(f"  worst one {top * 1e3:.3f} mV, worst zero {bottom * 1e3:.3f} mV")
    assert top == pytest.approx(WORST_ONE, abs=1e-12)
    assert bottom == pytest.approx(WORST_ZERO, abs=1e-12)


@pytest.mark.parametrize("cursors, aggressor1", [
    ([0.02, 0.40, 0.05, -0.01, 0.015], AGGRESSOR1),      # main doubled
    ([0.02, 0.20, 0.05, -0.01, 0.0], AGGRESSOR1),        # a post cursor dropped
    ([0.0, 0.20, 0.05, -0.01, 0.015], AGGRESSOR1),       # the pre cursor dropped
    ([0.02, 0.20, 0.05, 0.01, 0.015], AGGRESSOR1),       # a cursor's sign flipped
    (CURSORS, [-0.003, -0.002, 0.001]),                  # an aggressor cursor's sign flipped
    (CURSORS, [0.006, -0.004, 0.002]),                   # aggressor doubled
])
def test_pda_sees_every_cursor(cursors, aggressor1):
    top, bottom = staircase_pda(cursors, aggressor1, AGGRESSOR2)
    assert abs(top - WORST_ONE) > 5e-4 or abs(bottom - WORST_ZERO) > 5e-4


def test_pda_matches_every_unipolar_pattern():
    print("PDA against all 2^12 patterns of a unipolar victim and two unipolar aggressors")
    cursors = [0.03, 0.18, 0.04, -0.02]
    aggressor1 = [0.004, -0.006, 0.002, 0.0]
    aggressor2 = [-0.003, 0.001, 0.005, -0.002]
    top, bottom = staircase_pda(cursors, aggressor1, aggressor2)
    ones, zeros = [], []
    for bits in itertools.product((0, 1), repeat=12):
        victim_bits, a1, a2 = bits[:4], bits[4:8], bits[8:]
        value = ZERO + np.dot(victim_bits, cursors) + np.dot(a1, aggressor1) + np.dot(a2, aggressor2)
        (ones if victim_bits[1] else zeros).append(value)
    print(f"  lowest one {min(ones) * 1e3:.3f} mV, highest zero {max(zeros) * 1e3:.3f} mV")
    assert top == pytest.approx(min(ones), abs=1e-12)
    assert bottom == pytest.approx(max(zeros), abs=1e-12)


def test_pda_eye_of_staircase(tt):
    link = with_pulses(tt, pulses(staircase(CURSORS, tail_ui=30), zero_v=ZERO))
    eye = link.pda_eye()
    assert eye.height == pytest.approx(0.20 - 0.01 - (0.02 + 0.05 + 0.015), abs=1e-9)
    assert eye.level == pytest.approx(ZERO + (0.19 + 0.085) / 2, abs=1e-9)
    assert eye.width_ui == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("change, message", [
    (dict(read_victim=[]), "at least"),
    (dict(read_victim=[0.1, float("nan")] * 400), "not finite"),
    (dict(read_victim="garbled"), "list of numbers"),
    (dict(read_victim=[0.1] * 200), "less than 4 UI"),
    (dict(read_victim=[0.0] * 600 + [0.2] * 600), "not settled"),
    (dict(read_aggressors=[[0.0] * 800]), "two pulses"),
    (dict(read_zero_v=None), "not a number"),
    (dict(dt_ps=0.0), "not positive"),
])
def test_bad_pulses_raise(tt, change, message):
    good = pulses(staircase(CURSORS))
    with pytest.raises(model.ModelError, match=message):
        with_pulses(tt, replace(good, **change))


def test_missing_pulse_field_raises(tt):
    good = {name: getattr(pulses(staircase(CURSORS)), name) for name in model.PULSE_FIELDS}
    del good["read_reference_ps"]
    with pytest.raises(model.ModelError, match="read_reference_ps"):
        with_pulses(tt, good)


# Contour and margins

def trapezoid(time, left_edge, right_edge, height, slope):
    """A top boundary flat at height between the edges, falling at slope (V/ps) outside."""
    fall = np.maximum(left_edge - time, 0) + np.maximum(time - right_edge, 0)
    return height - slope * fall


def budget(dj=0.0, drift=0.0, offset=0.0, rj=0.0, noise=0.0):
    return model.Budget(rj_ps_rms=rj, dj_ps=dj, drift_ps=drift, noise_mv_rms=noise,
                        offset_diff_3sigma_mv=offset)


def level_crossings(shape, level):
    """Times where the top contour falls to a level, before and after time 0."""
    time, top = shape.time_ps, shape.top_contour_v
    inside = np.flatnonzero(top > level)
    first, last = inside[0], inside[-1]
    left = np.interp(level, [top[first - 1], top[first]], [time[first - 1], time[first]])
    right = np.interp(level, [top[last + 1], top[last]], [time[last + 1], time[last]])
    return left, right


def test_contour_bounded_terms():
    time = np.arange(-200.0, 200.0, 0.25)
    top = trapezoid(time, -50, 50, 0.1, 0.002)
    bottom = np.zeros_like(time)
    terms = budget(dj=4, drift=1, offset=4)
    assert (terms.early_ps, terms.late_ps) == pytest.approx((2, 3))
    assert terms.voltage_bounded_mv == pytest.approx(2)
    shape = model.contour(time, top, bottom, terms)
    assert model.voltage_margin(shape, 0.0, 0.05) == pytest.approx(0.048, abs=1e-9)

    # top flank crosses 52 mV at |t| = 50 + 24, less 2 ps early and 3 ps late
    assert level_crossings(shape, 0.05) == pytest.approx((-72, 71), abs=0.01)
    assert model.time_margin(shape, 0.0, 0.05) == pytest.approx(71, abs=0.01)


@pytest.mark.parametrize("drift, left, right", [(4.0, -75, 71), (-4.0, -71, 75), (0.0, -75, 75)])
def test_drift_erodes_the_side_it_moves_to(drift, left, right):
    time = np.arange(-200.0, 200.0, 0.25)
    shape = model.contour(time, trapezoid(time, -50, 50, 0.1, 0.002), np.zeros_like(time),
                          budget(drift=drift))
    print(f"drift {drift:+} ps: crossings {level_crossings(shape, 0.05)}")
    assert level_crossings(shape, 0.05) == pytest.approx((left, right), abs=0.01)


@pytest.mark.parametrize("change, moved_mv, moved_ps", [
    (dict(offset=6.0), 3.0, 1.5),           # 3 mV on a flank of 2 mV/ps
    (dict(dj=6.0), 0.0, 3.0),
    (dict(drift=2.5), 0.0, 2.5),
    (dict(drift=-2.5), 0.0, -1.0),          # from 1 ps late to 1.5 ps early
])
def test_budget_term_moves_the_margin_by_its_own_amount(change, moved_mv, moved_ps):
    time = np.arange(-200.0, 200.0, 0.25)
    top = trapezoid(time, -50, 50, 0.1, 0.002)
    base = dict(dj=5.0, drift=1.0, offset=4.0, rj=1.5, noise=1.0)
    before = model.contour(time, top, np.zeros_like(time), budget(**base))
    base.update({name: base[name] + value for name, value in change.items()})
    after = model.contour(time, top, np.zeros_like(time), budget(**base))

    # instant 2 ps late, so the late side sets the time margin
    drop_mv = 1e3 * (model.voltage_margin(before, 2.0, 0.05) - model.voltage_margin(after, 2.0, 0.05))
    drop_ps = model.time_margin(before, 2.0, 0.05) - model.time_margin(after, 2.0, 0.05)
    print(change, f"margin down {drop_mv:.3f} mV and {drop_ps:.3f} ps")
    assert drop_mv == pytest.approx(moved_mv, abs=1e-6)
    assert drop_ps == pytest.approx(moved_ps, abs=0.01)


def test_contour_gaussian_terms_in_rss():
    time = np.arange(-200.0, 200.0, 0.25)
    top = trapezoid(time, -50, 50, 0.1, 0.002)
    shape = model.contour(time, top, np.zeros_like(time), budget(dj=10, rj=1.5, noise=1.0, offset=6))

    # flat top: Q sigma_v; flank: Q sqrt(sigma_v^2 + (2 mV/ps x 1.5 ps)^2)
    assert model.voltage_margin(shape, 0.0, 0.05) == pytest.approx(0.05 - 0.003 - 7.03e-3, abs=1e-9)
    flank = 7.03 * np.hypot(1e-3, 3e-3)
    crossing = 50 - 5 + (0.1 - 0.003 - flank - 0.05) / 0.002
    assert model.time_margin(shape, 0.0, 0.05) == pytest.approx(crossing, abs=0.02)


@pytest.mark.parametrize("left, right, expected", [(-40, 60, 40 + 25), (-60, 40, 40 + 25)])
def test_time_margin_takes_the_worse_side(left, right, expected):
    time = np.arange(-200.0, 200.0, 0.25)
    top = trapezoid(time, left, right, 0.1, 0.002)
    shape = model.contour(time, top, np.zeros_like(time), budget())
    assert model.time_margin(shape, 0.0, 0.05) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("level, expected", [(0.03, 0.03), (0.07, 0.03)])
def test_voltage_margin_takes_the_worse_side(level, expected):
    time = np.arange(-200.0, 200.0, 0.25)
    shape = model.contour(time, np.full_like(time, 0.1), np.zeros_like(time), budget())
    assert model.voltage_margin(shape, 0.0, level) == pytest.approx(expected, abs=1e-12)


def test_time_margin_outside_the_eye_is_negative():
    time = np.arange(-200.0, 200.0, 0.25)
    shape = model.contour(time, trapezoid(time, -50, 50, 0.1, 0.002), np.zeros_like(time), budget())
    assert model.time_margin(shape, 100.0, 0.05) == pytest.approx(-(100 - 75), abs=0.3)
    assert model.time_margin(shape, 0.0, 0.2) == -UI / 2


def test_instants(tt):
    code = 100
    even, odd = tt.instants(code)
    raw = tt.reference_ps + tt.delay_ps[code] + tt.aperture_ps
    assert (even - raw) % UI == pytest.approx(0, abs=1e-9)
    assert odd - even == pytest.approx(tt.odd_ps[code], abs=1e-9)
    assert abs(even - (tt.window_ps + UI / 2)) <= UI / 2


def test_budget_terms(tt):
    terms = tt.budget()
    assert (terms.early_ps, terms.late_ps) == pytest.approx((2.5, 2.5 + 2.0))
    assert terms.voltage_bounded_mv == pytest.approx(tt.offset_diff_3sigma_mv / 2)
    assert terms.drift_ps == 2.0
    assert terms.rj_ps_rms == 1.5 and terms.dj_ps == 5.0 and terms.noise_mv_rms == 1.0


def with_ctle(base, **values):
    table = dict(dc_gain=0.85, noise_pad_mv_rms=1.45, kick_mv=0.7, boost_code=2)
    table.update(values)
    return model.LinkModel(base.pulses, model.synthetic_zq(0.5, 57, 48), synthetic_strobe(base),
                           synthetic_sampler(base), {"corner": "test"}, table)


def test_equaliser_terms_enter_the_budget(tt, tmp_path):
    equalised = with_ctle(tt)
    terms = equalised.budget()
    assert terms.noise_mv_rms == 1.45
    assert terms.kick_mv == 0.7
    assert terms.voltage_bounded_mv == pytest.approx(tt.offset_diff_3sigma_mv / 2 + 0.7)

    # a quieter equaliser than the samplers' own 1 mV is taken as measured
    assert with_ctle(tt, noise_pad_mv_rms=0.8).budget().noise_mv_rms == 0.8

    # the kick and the noise cost margin
    level = tt.pda_eye()
    assert level.height > 0
    flat = tt.margins(*tt.best_point())
    noisy = with_ctle(tt, noise_pad_mv_rms=2.0, kick_mv=2.0)
    point = noisy.best_point()
    assert noisy.margins(*point)[0] < tt.margins(*point)[0] - 2.0
    assert flat[0] > 0

    # the table goes through the model file
    path = equalised.to_json(tmp_path / "model.json")
    again = model.LinkModel.from_json(path)
    assert again.ctle == equalised.ctle
    data = json.loads(path.read_text())
    assert data["ctle"]["dc_gain"] == 0.85


def test_equaliser_table_must_be_whole_and_sane(tt):
    for bad in (dict(dc_gain=0.0), dict(dc_gain=-0.85), dict(noise_pad_mv_rms=-1.0), dict(kick_mv=-0.1),
                dict(dc_gain=float("nan"))):
        with pytest.raises(model.ModelError):
            with_ctle(tt, **bad)
    table = dict(dc_gain=0.85, noise_pad_mv_rms=1.45, kick_mv=0.7)
    with pytest.raises(model.ModelError):
        model.LinkModel(tt.pulses, model.synthetic_zq(0.5, 57, 48), synthetic_strobe(tt),
                        synthetic_sampler(tt), {"corner": "test"}, table)


def square_eye_model(base, drift_ps, odd_ps=0.0):
    """The synthetic tables around a 200 mV pulse one UI long, so the eye is a square."""
    strobe = synthetic_strobe(base, odd_ps=[odd_ps] * model.DELAY_CODES, drift_ps=drift_ps)
    square = pulses(staircase([0.2], dt=0.25, tail_ui=30), dt=0.25)
    return model.LinkModel(square, model.synthetic_zq(0.5, 57, 48), strobe, synthetic_sampler(base),
                           {"corner": "test"})


@pytest.mark.parametrize("drift_ps, odd_ps", [(2.0, 0.0), (-3.0, 0.0), (2.0, 9.0), (2.0, -9.0)])
def test_margins_of_a_square_eye_count_each_term_once(tt, monkeypatch, drift_ps, odd_ps):
    # without random jitter the eye's vertical edges stay within a grid step
    monkeypatch.setattr(model, "RJ_PS_RMS", 0.0)
    link = square_eye_model(tt, drift_ps, odd_ps)
    window = link.window_ps
    vref, delay = [64] * 8, 150
    margin_mv, margin_ui, detail = link.margins(vref, delay)

    # by hand: the eye is open from window to window + UI at every level from 0 to 200 mV
    levels = link.thresholds(vref)
    floor = link.offset_diff_3sigma_mv / 2e3 + model.Q_1E12 * 1e-3
    expected_mv = 1e3 * min(min(0.2 - floor - level, level - floor) for level in levels)
    early, late = 2.5 + max(-drift_ps, 0), 2.5 + max(drift_ps, 0)
    instants = link.instants(delay)
    expected_ps = min(min(instant - window - early, window + UI - instant - late) for instant in instants)
    print(f"drift {drift_ps:+} ps, odd {odd_ps:+} ps: {margin_mv:.3f} mV against {expected_mv:.3f} mV, "
          f"{margin_ui * UI:.2f} ps against {expected_ps:.2f} ps")
    assert instants[1] - instants[0] == pytest.approx(odd_ps, abs=1e-9)
    assert margin_mv == pytest.approx(expected_mv, abs=1e-6)
    assert margin_ui * UI == pytest.approx(expected_ps, abs=0.26)


def test_margins_worst_bit_both_orders(tt):
    vref, delay, _ = tt.best_point()
    margin_mv, margin_ui, detail = tt.margins(vref, delay)
    print(f"synthetic tt at its best point: {margin_mv:.2f} mV, {margin_ui:.3f} UI")
    assert len(detail) == 16
    assert margin_mv == min(item["margin_mv"] for item in detail)
    assert margin_ui == min(item["margin_ui"] for item in detail)
    for bit in (0, 7):
        moved = list(vref)
        moved[bit] += 8
        worse_mv, _, worse = tt.margins(moved, delay)
        assert worse_mv < margin_mv - 5
        assert min(worse, key=lambda item: item["margin_mv"])["bit"] == bit


def test_margins_reject_bad_codes(tt):
    with pytest.raises(model.ModelError):
        tt.margins([64] * 7, 100)
    with pytest.raises(model.ModelError):
        tt.margins([64] * 7 + [128], 100)
    with pytest.raises(model.ModelError):
        tt.margins([64] * 8, 256)


def test_margin_drops_off_centre(tt):
    vref, delay, _ = tt.best_point()
    _, centred, _ = tt.margins(vref, delay)
    _, early, _ = tt.margins(vref, delay - 15)
    _, late, _ = tt.margins(vref, delay + 15)
    assert early < centred and late < centred


# Training pattern and answers

def at_slip(link, delay, slip, seed=5):
    """Answers whose band at a delay code is read at the given slip, with the eye moved
    early by whole UIs where read_slip alone cannot reach it."""
    answers = link.answers(seed)
    lift = slip - answers.slip_at(delay)
    answers.read_slip = max(lift, 0)
    answers.eye_offset_ps = UI * min(lift, 0)
    assert answers.slip_at(delay) == slip
    return answers


def quiet_answers(link, seed=1):
    answers = link.answers(seed)
    answers.cmp_offset_v = 0.0
    link.cmp_noise_mv_rms = 0.0
    return answers


def test_zq_decide_pd_crossing():
    link = model.synthetic("tt")
    answers = quiet_answers(link)
    ups = [answers.zq_decide("pd", code) for code in range(128)]
    crossing = ups.index(0)
    print(f"synthetic tt pd crossing at code {crossing}")
    assert crossing == 58 and all(ups[:crossing]) and not any(ups[crossing:])
    link.cmp_up_when_input_above_ref = False
    assert [answers.zq_decide("pd", code) for code in range(128)] == [1 - up for up in ups]


def test_zq_decide_pu_against_replica():
    link = model.synthetic("ss")
    answers = quiet_answers(link)
    ups = [answers.zq_decide("pu", code, pd_code=99) for code in range(128)]
    crossing = ups.index(1)
    print(f"synthetic ss pu crossing at code {crossing}")
    assert crossing == 111 and not any(ups[:crossing]) and all(ups[crossing:])
    assert ups != [answers.zq_decide("pu", code, pd_code=60) for code in range(128)]


def test_zq_missing_resistor_sits_high():
    answers = quiet_answers(model.synthetic("ff"))
    answers.zq_present = False
    assert all(answers.zq_decide("pd", code) == 1 for code in range(128))


def test_zq_decide_rejects_bad_calls():
    answers = model.synthetic("tt").answers(1)
    for call in (lambda: answers.zq_decide("pu", 10), lambda: answers.zq_decide("up", 10),
                 lambda: answers.zq_decide("pd", 128), lambda: answers.zq_decide("pd", 1.5)):
        with pytest.raises(model.ModelError):
            call()


def test_zq_noise_near_crossing_is_seeded():
    link = model.synthetic("tt")

    def draws(seed):
        answers = link.answers(seed)
        answers.cmp_offset_v = 0.0
        return [answers.zq_decide("pd", 57) for _ in range(200)]

    assert draws(3) == draws(3)
    assert draws(3) != draws(4)
    assert 0 < sum(draws(3)) < 200


def test_training_read_at_best_point(tt):
    vref, delay, _ = tt.best_point()
    answers = tt.answers(5)
    assert answers.training_read(vref, delay) == model.TRAINING_PATTERN
    assert answers.corner == "tt" and answers.ui_ps == 125


def read_at(answers, vref, delay, slip):
    """True when every bit's burst lies in the read words at the slip."""
    streams = answers.training_stream(vref, delay)
    return all(streams[bit][slip:slip + 32] == model.TRAINING_PATTERN[bit] for bit in range(model.BITS))


def band_slips(answers, vref, delay, codes):
    """The slips at which a delay code and the codes one UI later and earlier read the burst."""
    found = []
    for code in (delay, delay + codes, delay - codes):
        found.append([slip for slip in range(model.READ_SLIPS) if read_at(answers, vref, code, slip)])
    return found


def test_band_one_ui_away_is_read_at_the_next_slip():
    """The synthetic ss strobe spans 415 ps over 255 codes, so one UI is 77 codes. A strobe
    one UI later decides the bit after, so the burst is read one bit earlier."""
    ss = model.synthetic("ss")
    codes = round(UI / (415.0 / 255))
    vref, delay, _ = ss.best_point()
    answers = at_slip(ss, delay, 6)
    found = band_slips(answers, vref, delay, codes)
    print(f"slips at code {delay} and {codes} codes later and earlier: {found}")
    assert found == [[6], [5], [7]]
    assert (answers.slip_at(delay + codes), answers.slip_at(delay - codes)) == (5, 7)

    # half a UI away no slip reads the burst
    assert not any(read_at(answers, vref, delay + codes // 2, slip) for slip in range(model.READ_SLIPS))


class SwappedAnswers(model.Answers):
    """Answers whose stream moves the wrong way with the strobe."""

    def slip_at(self, delay_code, dcc_code=0):
        return 2 * self.read_slip - super().slip_at(delay_code, dcc_code)


def test_band_slip_with_the_sign_swapped_fails():
    ss = model.synthetic("ss")
    codes = round(UI / (415.0 / 255))
    vref, delay, _ = ss.best_point()
    answers = SwappedAnswers(ss, 5)
    answers.read_slip = 8
    slip = answers.slip_at(delay)
    found = band_slips(answers, vref, delay, codes)
    print(f"sign swapped: slip {slip} at code {delay}, found {found}")
    assert slip in found[0] and found != [[slip], [slip - 1], [slip + 1]]


def test_training_read_moves_with_the_eye(tt):
    vref, delay, _ = tt.best_point()
    answers = at_slip(tt, delay, 4)

    # an eye one or two UI later is read one or two bits later, and half a UI later not at all
    for late, slip in ((UI, 5), (2 * UI, 6)):
        answers.eye_offset_ps = late
        assert answers.slip_at(delay) == slip
        assert answers.training_read(vref, delay) == model.TRAINING_PATTERN
        assert read_at(answers, vref, delay, slip) and not read_at(answers, vref, delay, 4)
    answers.eye_offset_ps = UI / 2
    assert answers.training_read(vref, delay) != model.TRAINING_PATTERN
    answers.eye_offset_ps = 0.0
    answers.vref_offset_mv = 200.0
    assert answers.training_read(vref, delay) == [[1] * 32] * 8
    answers.vref_offset_mv = -200.0
    assert answers.training_read(vref, delay) == [[0] * 32] * 8


def test_training_read_is_seeded(tt):
    vref, delay, _ = tt.best_point()

    def reads(seed, codes):
        answers = tt.answers(seed)
        return [answers.training_read(codes, delay) for _ in range(2)]

    noisy = 0
    for step in range(0, 60, 2):
        codes = [code + step for code in vref]
        assert reads(2, codes) == reads(2, codes)
        noisy += reads(2, codes) != reads(9, codes)
    assert noisy > 0


def test_training_read_rejects_bad_codes(tt):
    answers = tt.answers(1)
    with pytest.raises(model.ModelError):
        answers.training_read([64] * 7, 10)
    with pytest.raises(model.ModelError):
        answers.training_read([64] * 8, -1)


def test_zq_only_model_has_no_reads(tmp_path):
    zq = model.synthetic_zq(0.5, 57, 48)
    link = model.LinkModel.for_zq(zq, {"vddq": 0.5, "vdd": 0.7})
    path = link.to_json(tmp_path / "zq.json")
    again = model.LinkModel.from_json(path)
    assert again.answers(1).zq_decide("pd", 0) == 1
    with pytest.raises(model.ModelError, match="ZQ tables only"):
        again.answers(1).training_read([64] * 8, 10)


# Lane agreement pattern

def test_lane_eye_known_answer(tt):
    bits = lane.prbs7_bits(128)
    quiet = [0] * 128
    link = with_pulses(tt, pulses(staircase([0.2, 0.05], tail_ui=30)))
    assert link.lane_eye_mv(bits, quiet, quiet) == pytest.approx(150.0, abs=1e-6)

    # an aggressor that pulls a one down by 10 mV when it is high with a victim one
    x = staircase([-0.01], tail_ui=31)
    link = with_pulses(tt, pulses(staircase([0.2, 0.05], tail_ui=30), [x, [0.0] * len(x)]))
    assert link.lane_eye_mv(bits, bits, quiet) == pytest.approx(140.0, abs=1e-6)
    assert link.lane_eye_mv(bits, quiet, bits) == pytest.approx(150.0, abs=1e-6)


def test_lane_eye_against_pda(tt):
    bits = lane.prbs7_bits(128)
    height = tt.lane_eye_mv(bits, lane.prbs7_bits(128, skip=37), lane.prbs7_bits(128, skip=81))
    pda = tt.pda_eye().height * 1e3
    print(f"synthetic tt: lane pattern eye {height:.1f} mV, PDA eye {pda:.1f} mV")
    assert pda <= height < 1.3 * pda


def test_lane_eye_rejects_bad_patterns(tt):
    bits = lane.prbs7_bits(128)
    with pytest.raises(model.ModelError):
        tt.lane_eye_mv(bits, bits[:10], bits)
    with pytest.raises(model.ModelError):
        tt.lane_eye_mv([1] * 128, bits, bits)
    with pytest.raises(model.ModelError):
        tt.lane_eye_mv([2] + bits[1:], bits, bits)


# Spectral rescaling and reach

def test_rescale_known_ratios(tt):
    pulse = tt.victim
    half = model.rescale(pulse, lambda f: 0.5 * np.ones_like(f))
    assert np.max(np.abs(half.values - pulse.values / 2)) < 1e-3 * np.max(pulse.values)
    delay = 10e-12
    later = model.rescale(pulse, lambda f: np.exp(-2j * np.pi * f * delay))
    shift = int(round(10.0 / pulse.step_ps))
    assert np.max(np.abs(later.values[shift:] - pulse.values[:-shift])) < 1e-3 * np.max(pulse.values)


def test_loss_ratio_is_one_at_its_own_loss():
    frequency = np.linspace(0, 40e9, 81)
    assert np.allclose(model.loss_ratio(7.0, 7.0)(frequency), 1.0)
    more = np.abs(model.loss_ratio(7.0, 9.0)(np.array([4e9])))[0]
    assert 20 * np.log10(more) == pytest.approx(-2.0, abs=1e-6)


def test_pad_ratio():
    ratio = model.pad_ratio(470.0, 260.0)
    assert ratio(np.array([0.0]))[0] == pytest.approx(1.0)
    assert np.allclose(model.pad_ratio(300.0, 300.0)(np.array([1e9, 1e10])), 1.0)
    assert np.abs(ratio(np.array([1e12]))[0]) == pytest.approx(470 / 260, rel=0.01)


def test_reach_synthetic(tt):
    reach = tt.reach_db()
    above, _ = tt.margin_at_loss(reach + 0.05)
    below = tt.margin_at_loss(reach - 0.05)
    print(f"synthetic tt reach {reach:.2f} dB")
    assert 8 < reach < 12
    assert min(below) > 0 and min(tt.margin_at_loss(reach + 0.05)) <= 0


def test_reach_limits(tt):
    assert tt.reach_db(low_db=12.0, high_db=14.0) == 0.0
    assert tt.reach_db(low_db=1.0, high_db=3.0) == 3.0


def test_pad_capacitance_study(tt):
    rows = tt.pad_capacitance_study(reach=False)
    print(f"synthetic tt: {rows['ip']['eye_mv']:.1f} mV at 470 fF, "
          f"{rows['plan']['eye_mv']:.1f} mV at 260 fF")
    assert rows["plan"]["eye_mv"] > rows["ip"]["eye_mv"]
    assert rows["ip"]["eye_mv"] == pytest.approx(tt.pda_eye().height * 1e3)


# Files and the synthetic corners

def test_json_round_trip(tt, tmp_path):
    path = tt.to_json(tmp_path / "model.json", generated_by="test")
    again = model.LinkModel.from_json(path)
    vref, delay, trim = tt.best_point()
    assert again.best_point() == (vref, delay, trim)
    assert again.duty_code == tt.duty_code
    for name in ("dcc_even_ps", "dcc_odd_ps", "part_codes", "part_odd_ps"):
        assert np.array_equal(getattr(again, name), getattr(tt, name))
    assert again.best_point(-3.0) == tt.best_point(-3.0)
    assert again.margins(vref, delay)[:2] == pytest.approx(tt.margins(vref, delay)[:2], abs=1e-9)
    assert again.answers(4).training_read(vref, delay) == tt.answers(4).training_read(vref, delay)
    zq_calls = lambda link: [link.answers(4).zq_decide("pu", code, 57) for code in range(40, 60)]
    assert zq_calls(again) == zq_calls(tt)
    second = again.to_json(tmp_path / "again.json", generated_by="test")
    assert json.loads(second.read_text()) == json.loads(path.read_text())


@pytest.mark.parametrize("text, message", [
    ("{not json", "Expecting"),
    ("[]", "no zq tables"),
    ('{"zq": {}, "corner_params": {}}', "missing vddq"),
])
def test_json_garbled_raises(tmp_path, text, message):
    path = tmp_path / "bad.json"
    path.write_text(text)
    with pytest.raises(model.ModelError, match=message):
        model.LinkModel.from_json(path)


def test_json_missing_file_and_table_raise(tt, tmp_path):
    with pytest.raises(model.ModelError, match="no model file"):
        model.LinkModel.from_json(tmp_path / "none.json")
    data = json.loads(tt.to_json(tmp_path / "model.json").read_text())
    del data["sampler"]
    (tmp_path / "cut.json").write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="sampler"):
        model.LinkModel.from_json(tmp_path / "cut.json")
    data = json.loads(tt.to_json(tmp_path / "model.json").read_text())
    data["strobe"]["delay_ps"] = data["strobe"]["delay_ps"][:200]
    (tmp_path / "short.json").write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="delay_ps has 200"):
        model.LinkModel.from_json(tmp_path / "short.json")


@pytest.mark.parametrize("corner, pd, pu", [("tt", 57, 48), ("ss", 99, 110), ("ff", 37, 27)])
def test_synthetic_corners(corner, pd, pu):
    link = model.synthetic(corner)
    eye = link.pda_eye()
    vddq = link.vddq
    print(f"synthetic {corner}: {eye.height * 1e3:.1f} mV by {eye.width_ui:.3f} UI at "
          f"{eye.level * 1e3:.1f} mV")
    assert 65e-3 < eye.height < 95e-3 and 0.6 < eye.width_ui < 0.8
    assert eye.level == pytest.approx(vddq / 4, rel=0.1)
    below = link.pd_node_v - link.zq_ref_v
    assert below[pd] > 0 > below[pd + 1]
    pu_row = link.pu_node_table[pd] - link.zq_ref_v
    assert pu_row[pu] < 0 < pu_row[pu + 1]
    assert "SYNTHETIC" in model.synthetic.__doc__


def test_synthetic_unknown_corner():
    with pytest.raises(model.ModelError):
        model.synthetic("nokit_corner")


def test_duck_typed_tables(tt):
    """Tables as plain objects with a pu_node_v function, as the block benches give them."""
    zq = model.synthetic_zq(0.5, 57, 48)

    class Tables:
        vddq, ref_v, pd_node_v = zq.vddq, zq.ref_v, zq.pd_node_v
        cmp_offset_mv_3sigma, cmp_noise_mv_rms, cmp_up_when_input_above_ref = 1.5, 0.3, True

        def pu_node_v(self, pd_code):
            return zq.pu_node_table[pd_code]

    link = model.LinkModel.for_zq(Tables(), {"vddq": 0.5})
    assert np.array_equal(link.pu_node_table, np.asarray(zq.pu_node_table))


# Training bursts and the read path's slip

def test_training_bursts_known_words():
    words = [sum(bit << k for k, bit in enumerate(burst)) for burst in model.TRAINING_PATTERN]
    print([f"{word:08x}" for word in words])
    assert words == [0xBFFFFFFD, 0xDFFFFFFD] * 4


def test_training_bursts_hold_the_worst_runs():
    for bit, burst in enumerate(model.TRAINING_PATTERN):
        zero = 30 - bit % 2
        assert len(burst) == model.TRAINING_BITS
        assert burst[:2] == [1, 0] and burst[zero:zero + 2] == [0, 1]
        assert burst[2:zero] == [1] * (zero - 2) and sum(burst) == 30


def test_training_bursts_match_rd_train():
    text = (LOGIC / "rd_train.sv").read_text()
    constants = {}
    for name in ("EVEN_BURST", "ODD_BURST"):
        found = [line for line in text.splitlines() if f"localparam logic [31:0] {name}" in line]
        assert len(found) == 1, f"{name} is not defined once in rd_train.sv"
        constants[name] = int(found[0].split("32'h")[1].rstrip(";").replace("_", ""), 16)
    for bit, burst in enumerate(model.TRAINING_PATTERN):
        word = sum(value << k for k, value in enumerate(burst))
        assert word == constants["ODD_BURST" if bit % 2 else "EVEN_BURST"]


@pytest.mark.parametrize("slip", [0, 5, 15])
def test_training_stream_places_the_burst_at_the_slip(tt, slip):
    vref, delay, _ = tt.best_point()
    answers = at_slip(tt, delay, slip)
    streams = answers.training_stream(vref, delay)
    for bit, stream in enumerate(streams):
        assert len(stream) == model.STREAM_BITS == 48
        assert stream[slip:slip + 32] == model.TRAINING_PATTERN[bit]
        assert stream[:slip] == [0] * slip and stream[slip + 32:] == [0] * (16 - slip)


def test_training_stream_holds_the_burst_at_its_band_slip(tt):
    """On the synthetic tt model codes 85 and 192 lie one UI apart. With code 192 read at slip
    15, code 85 is read at slip 16, which the words still hold. With code 85 read at slip 0,
    code 192 is read at slip -1, and the burst's first bit is lost."""
    vref, _, _ = tt.best_point()
    late = at_slip(tt, 192, 15)
    assert late.slip_at(85) == 16
    for bit, stream in enumerate(late.training_stream(vref, 85)):
        assert stream[:16] == [0] * 16 and stream[16:] == model.TRAINING_PATTERN[bit]
    early = at_slip(tt, 85, 0)
    assert early.slip_at(192) == -1
    for bit, stream in enumerate(early.training_stream(vref, 192)):
        assert stream[:31] == model.TRAINING_PATTERN[bit][1:] and stream[31:] == [0] * 17


def test_training_stream_draws_like_a_training_read(tt):
    vref, delay, _ = tt.best_point()
    shifted, aligned = at_slip(tt, delay, 9, seed=8), at_slip(tt, delay, 1, seed=8)
    for step in range(0, 40, 4):
        codes = [code + step for code in vref]
        stream = shifted.training_stream(codes, delay)
        assert [bits[9:41] for bits in stream] == aligned.training_read(codes, delay)


def test_training_stream_idle_bus_follows_the_eye(tt):
    vref, delay, _ = tt.best_point()
    answers = tt.answers(5)
    answers.read_slip = 3
    answers.vref_offset_mv = 200.0
    assert answers.training_stream(vref, delay) == [[1] * 48] * 8


@pytest.mark.parametrize("slip", [-1, 16, 2.0, True, None, "3"])
def test_training_stream_rejects_a_bad_slip(tt, slip):
    answers = tt.answers(1)
    answers.read_slip = slip
    with pytest.raises(model.ModelError, match="read slip"):
        answers.training_stream([64] * 8, 10)


# Receiver bound

def test_receiver_bound_drops_only_the_receiver_terms(tt):
    copy = model.synthetic("tt")
    copy.offset_e_mv = copy.offset_e_mv + 6.0
    copy.offset_o_mv = copy.offset_o_mv - 6.0
    copy.offset_diff_3sigma_mv = 30.0
    copy.odd_ps = copy.odd_ps - 30.0
    copy.drift_ps = 10.0
    worse = copy.margins(*copy.best_point())
    bound = copy.receiver_bound()
    clean = model.synthetic("tt")
    clean.offset_e_mv = np.zeros(model.SEEDS)
    clean.offset_o_mv = np.zeros(model.SEEDS)
    clean.odd_ps = np.zeros(model.DELAY_CODES)
    clean.offset_diff_3sigma_mv = clean.duty_error_ps = clean.drift_ps = 0.0
    expected = clean.margins(*clean.best_point())[:2]
    print(f"with the receiver terms {worse[0]:.1f} mV, {worse[1]:.3f} UI; bound "
          f"{bound[0]:.1f} mV, {bound[1]:.3f} UI")
    assert bound == pytest.approx(expected)
    assert bound[0] > worse[0] + 10 and bound[1] > worse[1] + 0.1
    assert copy.odd_ps[0] == pytest.approx(0.6 - 30.0) and copy.offset_diff_3sigma_mv == 30.0


# Duty-cycle trim

def test_instants_follow_the_trim_on_each_clock(tt):
    code = 100
    even, odd = tt.instants(code)
    # the synthetic tt trim moves one clock by 0.88 ps a code
    for trim, even_shift, odd_shift in ((10, 0.0, 8.8), (-10, 8.8, 0.0), (31, 0.0, 27.28), (-31, 27.28, 0.0)):
        moved_even, moved_odd = tt.instants(code, trim)
        assert moved_even - even == pytest.approx(even_shift, abs=1e-9)
        assert moved_odd - odd == pytest.approx(odd_shift, abs=1e-9)
        assert tt.duty_ps(code, trim) == pytest.approx(0.6 + 0.88 * trim)


# bound on the sigma of three draws at 90 %: sqrt(2 / chi2.ppf(0.1, 2)), where chi2.ppf(0.1, 2) = -2 ln 0.9
BOUND_OF_THREE = (2 / (-2 * math.log(0.9))) ** 0.5


def flat_parts(base, deviations, code=128):
    """Strobe draws at one delay code, so that a part's deviation is the same at every code."""
    return with_strobe(base, part_codes=[code], part_odd_ps=[[value] for value in deviations])


def bounded_parts(base, mean, bound):
    """Three strobe draws at one code whose sigma bound is `bound`."""
    sigma = bound / BOUND_OF_THREE
    return flat_parts(base, [mean - sigma, mean, mean + sigma])


def test_part_sigma_bound_known_answers():
    print("parts: pooled sigma and its 90 % bound")
    pooled, bound = model.part_sigma_bound([[-4.0], [0.0], [4.0]])
    assert pooled == pytest.approx(4.0) and bound == pytest.approx(4.0 * 3.0808, rel=1e-4)

    # sixteen draws: chi2.ppf(0.1, 15) = 8.5468, so the bound is 1.3248 sigma
    unit = np.array([-1.0, 1.0] * 8)
    unit = unit / unit.std(ddof=1)
    table = np.column_stack([2.0 * unit + 5.0, 6.0 * unit - 1.0])
    pooled, bound = model.part_sigma_bound(table)
    assert pooled == pytest.approx(20 ** 0.5)
    assert bound / pooled == pytest.approx(1.3248, abs=1e-4)
    assert model.part_sigma_bound(table[:, ::-1]) == pytest.approx((pooled, bound))
    assert model.part_sigma_bound(table, confidence=0.5)[1] < bound


def test_part_sigma_bound_garbled_draws_fail():
    print("parts: one draw, a flat list, a NaN or no codes")
    for draws in ([[1.0, 2.0]], [1.0, 2.0, 3.0], [[1.0], [float("nan")]], [[], []]):
        with pytest.raises(model.ModelError, match="two or more finite rows"):
            model.part_sigma_bound(draws)
    with pytest.raises(model.ModelError, match="confidence"):
        model.part_sigma_bound([[1.0], [2.0]], confidence=1.0)


def test_part_moves_the_clk_o_instant_alone(tt):
    link = bounded_parts(tt, 0.0, 4.0)
    code = 100
    even, odd = link.instants(code)
    for sigma, trim in ((3.0, 0), (-3.0, 0), (1.5, -10), (-3.0, 7)):
        moved_even, moved_odd = link.instants(code, trim, sigma)
        assert moved_even == link.instants(code, trim)[0]
        assert moved_odd - moved_even - (odd - even) == pytest.approx(4.0 * sigma + 0.88 * trim, abs=1e-9)
    assert link.duty_ps(code, 10, 3.0) == pytest.approx(0.6 + 12.0 + 8.8)


def test_part_deviation_known_answers(tt):
    # mean 1 and 3 ps, sample sigma 2 and 4 ps at codes 64 and 192, so the pooled sigma is
    # sqrt(10) ps and its bound sqrt(10) * 3.0808 = 9.742 ps at every code
    link = with_strobe(tt, part_codes=[64, 192], part_odd_ps=[[-1.0, -1.0], [1.0, 3.0], [3.0, 7.0]])
    assert link.part_mean_ps == pytest.approx([1.0, 3.0])
    assert link.part_sigma_ps == pytest.approx([2.0, 4.0])
    assert link.part_sigma_pooled_ps == pytest.approx(10 ** 0.5)
    bound = 10 ** 0.5 * BOUND_OF_THREE
    assert link.part_sigma_bound_ps == pytest.approx(bound) and bound == pytest.approx(9.742, abs=1e-3)
    cases = [(128, 3.0, 2.0 + 3 * bound), (128, -3.0, 2.0 - 3 * bound), (64, 3.0, 1.0 + 3 * bound),
             (192, -3.0, 3.0 - 3 * bound), (0, 3.0, 1.0 + 3 * bound), (255, 3.0, 3.0 + 3 * bound),
             (96, 1.0, 1.5 + bound), (100, 0.0, 0.0)]
    for code, sigma, expected in cases:
        assert link.part_dev_ps(code, sigma) == pytest.approx(expected, abs=1e-9), (code, sigma)
    assert link.judged_parts() == (3.0, -3.0)


def test_synthetic_parts_hold_their_spread():
    ss = model.synthetic("ss")
    assert list(ss.part_codes) == [0, 64, 128, 192, 255] and ss.part_odd_ps.shape == (16, 5)
    assert ss.part_mean_ps == pytest.approx([-2.6] * 5)
    assert ss.part_sigma_ps == pytest.approx(5.0 + 1.2 * ss.part_codes / 255)
    pooled = np.sqrt(np.mean((5.0 + 1.2 * ss.part_codes / 255) ** 2))
    assert ss.part_sigma_pooled_ps == pytest.approx(pooled)
    assert ss.part_dev_ps(255, -3.0) == pytest.approx(-2.6 - 3 * 1.3248 * pooled, abs=1e-3)


def test_budget_holds_no_duty_or_code_step_term(tt):
    terms = tt.budget()
    for name in ("duty_ps", "delay_step_ps", "vref_step_mv"):
        assert not hasattr(terms, name)

    # the part's duty error costs only through its clk_o instant
    link = bounded_parts(tt, 0.0, 4.0)
    vref, delay, trim = link.best_point(3.0)
    detail = link.margins(vref, delay, trim, 3.0)[2]
    nominal = link.margins(vref, delay, trim)[2]
    for item, other in zip(detail, nominal):
        if item["edge"] == "e":
            assert item == other
        else:
            assert item["instant_ps"] - other["instant_ps"] == pytest.approx(12.0, abs=1e-9)
    with pytest.raises(model.ModelError, match="trim code"):
        tt.margins(vref, 100, 32)
    with pytest.raises(model.ModelError, match="trim code"):
        tt.instants(100, -32)


def test_ideal_trim_cancels_the_part_in_both_directions():
    ss = bounded_parts(model.synthetic("ss"), -2.2, 10.0)
    assert ss.trim_step_ps == pytest.approx(1.14)
    assert ss.ideal_trim(60, 1.5) == -12              # (1.0 - 2.2 + 15) / 1.14 = 12.1
    assert ss.ideal_trim(60, -1.0) == 10              # (1.0 - 2.2 - 10) / 1.14 = -9.8
    assert ss.ideal_trim(60, 4.0) == -31              # past the end of the range
    assert ss.ideal_trim(60) == -1


def test_ideal_trim_ties_go_to_code_zero(tt):
    link = with_strobe(tt, odd_ps=[0.0] * model.DELAY_CODES)
    link.dcc_even_ps = np.zeros(model.DCC_CODES)
    link.dcc_odd_ps = np.zeros(model.DCC_CODES)
    assert link.ideal_trim(100) == 0
    assert link.best_point()[2] == 0


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_best_point_trims_each_judged_part(sign):
    ss = model.synthetic("ss")
    part = sign * model.PART_SIGMA
    vref, delay, trim = ss.best_point(part)
    assert trim == ss.ideal_trim(delay, part)
    assert -sign * trim > 10
    trimmed = ss.margins(vref, delay, trim, part)[:2]
    untrimmed = ss.margins(vref, delay, 0, part)[:2]
    wrong_way = ss.margins(vref, delay, -trim, part)[:2]
    print(f"part {part:+} sigma at ss: trim {trim} {trimmed}, trim 0 {untrimmed}, trim {-trim} {wrong_way}")
    assert abs(ss.duty_ps(delay, trim, part)) < ss.trim_step_ps
    assert abs(ss.duty_ps(delay, -trim, part)) > abs(ss.duty_ps(delay, 0, part)) + 10
    assert trimmed[1] > untrimmed[1] + 0.1 and untrimmed[1] >= wrong_way[1]


def test_judged_margins_take_the_worst_part_in_either_order():
    ss = model.synthetic("ss")
    points = {part: ss.best_point(part) for part in ss.judged_parts()}
    worst_mv, worst_ui, parts = ss.judged_margins(points)
    assert set(parts) == {3.0, -3.0}
    assert worst_mv == min(value[0] for value in parts.values())
    assert worst_ui == min(value[1] for value in parts.values())

    # an untrimmed part is the worst whichever sign it has
    for bad in (3.0, -3.0):
        moved = dict(points)
        vref, delay, _ = points[bad]
        moved[bad] = (vref, delay, 0)
        low_mv, low_ui, moved_parts = ss.judged_margins(moved)
        assert low_ui == moved_parts[bad][1] < worst_ui - 0.05
        assert low_mv == min(value[0] for value in moved_parts.values())
    with pytest.raises(model.ModelError, match="no trained point"):
        ss.judged_margins({3.0: points[3.0]})
    assert ss.best_margins() == pytest.approx((worst_mv, worst_ui))


def lone_zero_differences(link, part, trim, slip=0):
    """Each bit's middle of its clk_e lone zero's passing run over delay less that of its clk_o
    lone zero, one from the training burst and one from the trim burst, read at the slip of
    the best point's band as the logic reads them."""
    vref, delay, _ = link.best_point()
    answers = at_slip(link, delay, slip, seed=1)
    answers.part_sigma = part
    use_even = answers.on_even_sampler(delay, trim)
    middles = {True: [], False: []}
    for burst in (0, 1):
        reads = [answers._decide(vref, code, trim, burst, np.arange(model.STREAM_BITS))
                 for code in range(model.DELAY_CODES)]
        for bit in range(model.BITS):
            zero = model.lone_zero(bit, burst)
            flags = [read[bit][slip + zero] == 0 for read in reads]
            runs, start = [], None
            for code, good in enumerate(flags + [False]):
                if good and start is None:
                    start = code
                elif not good and start is not None:
                    runs.append((code - start, start))
                    start = None
            length, start = max(runs)
            middles[bool(use_even[zero])].append((bit, start + (length - 1) / 2))
    even, odd = dict(middles[True]), dict(middles[False])
    assert sorted(even) == sorted(odd) == list(range(model.BITS))
    return [even[bit] - odd[bit] for bit in range(model.BITS)]


def test_trim_burst_moves_each_lone_zero_to_the_other_sampler():
    for bit in range(model.BITS):
        training, trim = model.training_burst(bit, 0), model.training_burst(bit, 1)
        zero = model.lone_zero(bit, 1)
        assert zero == model.lone_zero(bit, 0) - 1 and trim[zero] == 0 and sum(trim) == 30
        assert trim[:zero + 2] == training[1:zero + 3]
    assert [sum(b << k for k, b in enumerate(burst)) for burst in model.TRIM_PATTERN] == [0xDFFFFFFE, 0xEFFFFFFE] * 4
    with pytest.raises(model.ModelError, match="burst 2"):
        model.training_burst(0, 2)


@pytest.mark.parametrize("slip", [0, 3])
def test_each_bit_centres_its_clk_o_lone_zero_below_its_clk_e_one_by_the_odd_timing(tt, slip):
    step = 298.0 / 255
    link = bounded_parts(tt, 0.0, 5.0)             # bound of 5 ps at every code
    for part, trim in ((0.0, 0), (3.0, 0), (3.0, 20), (-2.0, -8)):
        differences = lone_zero_differences(link, part, trim, slip)
        expected = (0.6 + 5.0 * part + 0.88 * trim) / step
        print(slip, part, trim, np.round(differences, 2), round(expected, 2))
        assert np.mean(differences) == pytest.approx(expected, abs=0.5)
        assert max(differences) - min(differences) <= 3.0


def test_even_sampler_positions_follow_the_slip(tt):
    answers = tt.answers(1)
    assert list(answers.on_even_sampler()[:4]) == [True, False, True, False]
    answers.read_slip = 3
    assert list(answers.on_even_sampler()[:4]) == [False, True, False, True]
    slip = answers.slip_at(20)
    assert list(answers.on_even_sampler(20)[:2]) == [slip % 2 == 0, slip % 2 == 1]
    answers.read_slip = 16
    with pytest.raises(model.ModelError, match="read slip"):
        answers.on_even_sampler()


TRIMS = range(-31, 32)


@pytest.mark.parametrize("change, message", [
    ({"dcc_odd_ps": None}, "dcc_odd_ps needs"),
    ({"dcc_even_ps": [0.0] * 62}, "dcc_even_ps has 62"),
    ({"dcc_odd_ps": [0.5 * k + 0.1 for k in TRIMS]}, "dcc_odd_ps at trim code 0"),
    ({"dcc_even_ps": [0.1] * 63}, "dcc_even_ps at trim code 0"),
    ({"dcc_odd_ps": [-0.5 * k for k in TRIMS], "dcc_even_ps": [0.0] * 63}, "does not rise"),
    ({"dcc_even_ps": [0.6 * max(k, 0) for k in TRIMS]}, "does not rise"),
    ({"dcc_odd_ps": [0.5 * k for k in range(-31, 31)] + [float("nan")]}, "not finite"),
    ({"duty_code": 256}, "duty_code"),
    ({"duty_code": 12.0}, "duty_code"),
    ({"part_codes": [0, 128], "part_odd_ps": [[1.0, 2.0], [3.0]]}, "part_odd_ps\\[1\\] has 1"),
    ({"part_codes": [128, 64], "part_odd_ps": [[1.0, 2.0], [3.0, 4.0]]}, "do not rise"),
    ({"part_codes": [64, 64], "part_odd_ps": [[1.0, 2.0], [3.0, 4.0]]}, "do not rise"),
    ({"part_codes": [300], "part_odd_ps": [[1.0], [2.0]]}, "part code 300"),
    ({"part_codes": [64], "part_odd_ps": [[1.0]]}, "at least 2"),
    ({"part_codes": [], "part_odd_ps": [[1.0], [2.0]]}, "part_codes is empty"),
    ({"part_codes": [64], "part_odd_ps": []}, "at least 2"),
    ({"part_codes": [64], "part_odd_ps": [[1.0], ["x"]]}, "list of numbers"),
    ({"part_codes": "garbled"}, "must be lists"),
])
def test_bad_trim_tables_raise(tt, change, message):
    with pytest.raises(model.ModelError, match=message):
        model.LinkModel(tt.pulses, model.synthetic_zq(0.5, 57, 48), synthetic_strobe(tt, **change),
                        synthetic_sampler(tt), {"corner": "test"})


@pytest.mark.parametrize("name", ["dcc_even_ps", "dcc_odd_ps", "part_codes", "part_odd_ps", "duty_code"])
def test_model_file_without_a_trim_field_raises(tt, tmp_path, name):
    data = json.loads(tt.to_json(tmp_path / "model.json").read_text())
    del data["strobe"][name]
    (tmp_path / "old.json").write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match=f"missing {name}"):
        model.LinkModel.from_json(tmp_path / "old.json")


def test_model_file_in_the_old_format_fails_plainly(tt, tmp_path):
    data = json.loads(tt.to_json(tmp_path / "model.json").read_text())
    strobe = data["strobe"]
    for name in ("dcc_even_ps", "part_codes", "part_odd_ps"):
        del strobe[name]
    strobe["dcc_shift_ps"] = strobe.pop("dcc_odd_ps")
    strobe["duty_dev_ps"] = -13.3
    (tmp_path / "old.json").write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="old.json: strobe tables in the old format .duty_dev_ps, "
                                               "dcc_shift_ps.*make model-data"):
        model.LinkModel.from_json(tmp_path / "old.json")


# Nominal-only model, as the lane bench builds it

def nominal_only(base):
    strobe = synthetic_strobe(base, part_codes=[], part_odd_ps=[])
    sampler = synthetic_sampler(base, offset_e_mv=[], offset_o_mv=[], offset_diff_3sigma_mv=0.0)
    zq = replace(model.synthetic_zq(0.5, 57, 48), cmp_offset_mv_3sigma=0.0)
    return model.LinkModel(base.pulses, zq, strobe, sampler, {"corner": "nominal"})


def test_nominal_only_model_loads_and_trains(tt, tmp_path):
    link = nominal_only(tt)
    assert link.judged_parts() == (0.0,) and not link.has_parts
    vref, delay, trim = link.best_point()
    margin_mv, margin_ui, _ = link.margins(vref, delay, trim)
    assert link.best_margins() == pytest.approx((margin_mv, margin_ui))
    assert link.judged_margins({0.0: (vref, delay, trim)})[:2] == pytest.approx((margin_mv, margin_ui))
    print(f"nominal-only synthetic tt: {margin_mv:.2f} mV, {margin_ui:.3f} UI")
    assert np.array_equal(link.thresholds(vref), link.vref_v[vref])

    answers = link.answers(3)
    assert answers.cmp_offset_v == 0.0
    assert answers.training_read(vref, delay, trim) == model.TRAINING_PATTERN
    with pytest.raises(model.ModelError, match="only the nominal part"):
        link.margins(vref, delay, trim, 3.0)
    with pytest.raises(model.ModelError, match="only the nominal part"):
        link.best_point(-3.0)

    again = model.LinkModel.from_json(link.to_json(tmp_path / "nominal.json"))
    assert again.best_point() == (vref, delay, trim) and again.offset_e_mv.size == 0
    assert 0 < again.reach_db(low_db=5.0, high_db=13.0, steps=4) < 13.0


@pytest.mark.parametrize("even, odd", [([1.0] * 8, [1.0] * 8), ([], [1.0] * 16), ([1.0] * 16, [])])
def test_sampler_draws_are_all_or_none(tt, even, odd):
    sampler = synthetic_sampler(tt, offset_e_mv=even, offset_o_mv=odd)
    with pytest.raises(model.ModelError, match="not 16 each or none"):
        model.LinkModel(tt.pulses, model.synthetic_zq(0.5, 57, 48), synthetic_strobe(tt), sampler,
                        {"corner": "test"})


def test_last_passing_bisects_to_the_edge_and_keeps_the_ends():
    assert 9.3 - 11.0 / 2 ** 7 <= model.last_passing(lambda x: x <= 9.3, 5.0, 16.0, 7) <= 9.3
    assert model.last_passing(lambda x: x <= 20.0, 5.0, 16.0, 7) == 16.0
    assert model.last_passing(lambda x: x <= 4.0, 5.0, 16.0, 7) == 0.0
