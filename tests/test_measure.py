"""Lane measurements"""

from pathlib import Path

import numpy as np
import pytest

from dqslice import measure

CASES = Path(__file__).resolve().parent / "cases"
UI = 125e-12


def prbs7(count):
    state, bits = 0x7F, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


def nrz(bits, start, high, low, rise, shifts=None, step=0.5e-12):
    """Waveform of bits with linear edges of the given 0 to 100 % rise, each edge moved by its shift."""
    time = np.arange(start - UI, start + (len(bits) + 1) * UI, step)
    levels = np.where(bits == 1, high, low)
    voltage = np.full(time.shape, levels[0], dtype=float)
    edge = 0
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        shift = 0.0 if shifts is None else shifts[edge % len(shifts)]
        edge += 1
        centre = start + k * UI + shift
        ramp = np.clip((time - centre) / rise + 0.5, 0, 1)
        after = time >= centre - rise / 2
        voltage[after] = levels[k - 1] + (levels[k] - levels[k - 1]) * ramp[after]
    return time, voltage


def raised_cosine(bits, start, high, low, step=0.5e-12):
    """Edges that take a whole UI, centred on the bit boundaries, so the eye peaks at mid-bit."""
    time = np.arange(start - UI, start + (len(bits) + 1) * UI, step)
    levels = np.where(bits == 1, high, low)
    position = (time - start) / UI - 0.5
    index = np.clip(np.floor(position).astype(int), 0, len(bits) - 1)
    following = np.clip(index + 1, 0, len(bits) - 1)
    blend = (1 - np.cos(np.pi * (position - np.floor(position)))) / 2
    blend = np.where(position < 0, 0.0, blend)
    voltage = levels[index] + (levels[following] - levels[index]) * blend
    return time, voltage


# wrdata reader

def test_read_wrdata_from_ngspice():
    waves = measure.read_wrdata(CASES / "wrdata_rc_step.txt", ["v(out)", "i(vs)"])
    named = measure.read_wrdata(CASES / "wrdata_rc_named.txt", ["v(out)", "i(vs)"])
    time, out, current = waves["time"], waves["v(out)"], waves["i(vs)"]
    print(f"{time.size} points to {time[-1]:.3g} s, v(out) at 240 ps {np.interp(240e-12, time, out):.4f}")
    assert time.size == 120 and time[-1] == pytest.approx(500e-12)
    assert np.array_equal(named["v(out)"], out)

    # Settle with RC = 50 ps, 200 ps after the ramp ends
    assert np.interp(240e-12, time, out) == pytest.approx(0.5, abs=0.01)
    assert np.interp(30e-12, time, out) < 0.05

    # Source current is negative while the source charges C and positive as it discharges
    rising = time < 240e-12
    assert current[rising].min() < -3e-3 and current[rising].max() < 1e-6
    assert current[time > 270e-12].min() > 0
    assert np.interp(100e-12, time, current) == pytest.approx(
        -(0.5 - np.interp(100e-12, time, out)) / 50, rel=0.02)


def test_read_wrdata_single_scale(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text("0 1 2\n1e-12 3 4\n2e-12 5 6\n")
    waves = measure.read_wrdata(path, ["a", "b"])
    assert list(waves["b"]) == [2, 4, 6] and list(waves["time"]) == [0, 1e-12, 2e-12]


@pytest.mark.parametrize("text", [
    "",
    "0 1 0 2\n",
    "0 1 0 2\n1e-12 3 1e-12\n",
    "0 1 0 2\n1e-12 nan 1e-12 4\n",
    "0 1 0 2\n1e-12 x 1e-12 4\n",
    "0 1 0 2\n1e-12 3 2e-12 4\n",
    "1e-12 1 1e-12 2\n0 3 0 4\n",
    "0 1 0 2 0 3\n1e-12 3 1e-12 4 1e-12 5\n",
    " time v(x) time v(y)\n0 1 0 2\n1e-12 3 1e-12 4\n",
])
def test_read_wrdata_garbled_raises(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(out)", "i(vs)"])


def test_read_wrdata_missing_raises(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(out)"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "wrdata_rc_step.txt", [])


# Word to word errors

def test_word_errors_count_bits():
    sent = [0x3040, 0x4F14, 0x5734]
    assert measure.word_errors(sent, sent) == (0, 48)
    assert measure.word_errors(sent, [0x3041, 0x4F14, 0x5734 ^ 0x8001]) == (3, 48)


def test_missing_words_are_errors():
    sent = [0x3040, 0x4F14, 0x5734]
    assert measure.word_errors(sent, [0x3040]) == (32, 48)
    assert measure.word_errors(sent, [0x3040, None, 0x5734]) == (16, 48)
    assert measure.word_errors(sent, []) == (48, 48)


def test_align_words_picks_fewest_errors_either_order():
    sent = [0x1234, 0xABCD]
    assert measure.align_words(sent, [0x0000, 0x1234, 0xABCD, 0x0000]) == (1, 0, 32)
    assert measure.align_words(sent, [0x1234, 0xABCD, 0x1234, 0xABCC]) == (0, 0, 32)
    assert measure.align_words(sent, [0x1234, 0xABCC, 0x1234, 0xABCD]) == (2, 0, 32)
    assert measure.align_words(sent, [0x1234]) == (0, 16, 32)


@pytest.mark.parametrize("sent, received", [([], [1]), ([1 << 16], [0]), ([-1], [0]),
                                            ([None], [0]), ([1], [0x10000]), ([1.5], [1])])
def test_bad_words_raise(sent, received):
    with pytest.raises(measure.MeasureError):
        measure.word_errors(sent, received)


# Sampling and decisions

def test_sample_and_decide():
    time = np.array([0.0, 1e-12, 3e-12])
    voltage = np.array([0.0, 0.1, 0.5])
    values = measure.sample(time, voltage, [0.5e-12, 2e-12])
    assert values == pytest.approx([0.05, 0.3])
    assert list(measure.decide(values, 0.1)) == [0, 1]
    assert list(measure.decide(values, 0.04)) == [1, 1]
    assert list(measure.decide([0.1, 0.2], 0.15)) == [0, 1]
    assert list(measure.decide([0.2, 0.1], 0.15)) == [1, 0]


@pytest.mark.parametrize("time, voltage, instants", [
    ([0, 1], [0, 1], [2]),
    ([0, 1], [0, 1], [-0.1]),
    ([0, 1], [0, 1], []),
    ([0, 1], [0, 1], [np.nan]),
    ([0, 1], [0, np.nan], [0.5]),
    ([0, 1, 2], [0, 1], [0.5]),
    ([1, 0], [0, 1], [0.5]),
    ([], [], [0]),
])
def test_bad_sampling_raises(time, voltage, instants):
    with pytest.raises(measure.MeasureError):
        measure.sample(time, voltage, instants)


def test_bad_decision_raises():
    with pytest.raises(measure.MeasureError):
        measure.decide([], 0.1)
    with pytest.raises(measure.MeasureError):
        measure.decide([0.2, np.nan], 0.1)


# Eye at the pad

def test_eye_with_jittered_edges():
    bits = prbs7(127)
    start = 1e-9
    time, voltage = nrz(bits, start, high=0.25, low=0.05, rise=30e-12, shifts=[10e-12, -10e-12])
    eye = measure.fold_eye(time, voltage, start, bits)
    print(f"jittered eye: {eye}")
    assert eye.height == pytest.approx(0.20, abs=1e-3)
    assert eye.level == pytest.approx(0.15, abs=1e-3)
    assert eye.width_ui == pytest.approx(1 - 2 * 10 / 125, abs=0.01)
    assert eye.phase_ui == pytest.approx(62.5 / 125, abs=0.01)


def test_eye_peak_follows_start():
    bits = prbs7(127)
    start = 1e-9
    time, voltage = raised_cosine(bits, start, high=0.25, low=0.05)
    centred = measure.fold_eye(time, voltage, start, bits)
    early = measure.fold_eye(time, voltage, start - 20e-12, bits)
    print(f"centred {centred}, early {early}")
    assert centred.height == pytest.approx(0.20, abs=1e-3)
    assert centred.phase_ui == pytest.approx(0.5, abs=0.01)
    assert early.phase_ui == pytest.approx(0.5 + 20 / 125, abs=0.01)
    assert centred.width_ui == pytest.approx(1.0, abs=0.01)


def test_closed_eye_is_negative():
    bits = prbs7(127)
    start = 1e-9
    time, voltage = nrz(bits, start, high=0.25, low=0.05, rise=30e-12)
    wrong = 1 - bits
    eye = measure.fold_eye(time, voltage, start, wrong)
    print(f"eye against inverted bits: {eye}")
    assert eye.height < -0.1 and eye.width_ui == 0


def test_inverted_waveform_swaps_sign():
    bits = prbs7(127)
    start = 1e-9
    time, voltage = nrz(bits, start, high=0.05, low=0.25, rise=30e-12)
    assert measure.fold_eye(time, voltage, start, bits).height == pytest.approx(-0.20, abs=1e-3)
    assert measure.fold_eye(time, voltage, start, 1 - bits).height == pytest.approx(0.20, abs=1e-3)


@pytest.mark.parametrize("bits", [[], [1, 1, 1], [0, 2, 1], [[0, 1], [1, 0]]])
def test_bad_eye_bits_raise(bits):
    time = np.linspace(0, 2e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.fold_eye(time, np.zeros(100), 0.5e-9, bits)


def test_eye_outside_waveform_raises():
    bits = prbs7(127)
    time, voltage = nrz(bits, 1e-9, high=0.25, low=0.05, rise=30e-12)
    with pytest.raises(measure.MeasureError):
        measure.fold_eye(time, voltage, 1e-9, np.concatenate([bits, bits]))



# Decisions at a fixed point

def test_fixed_point_margins_of_a_known_eye():
    # edges of 30 ps (0 to 100 %) jittered by +-10 ps leave the eye open over 125 - 30 - 20 ps
    bits = prbs7(127)
    start = 1e-9
    time, voltage = nrz(bits, start, high=0.25, low=0.05, rise=30e-12, shifts=[10e-12, -10e-12])
    point = measure.fixed_point(time, voltage, start + 0.5 * UI, bits, 0.15)
    print(f"fixed point at the centre: {point}")
    assert point.errors == 0
    assert point.voltage_margin == pytest.approx(0.10, abs=1e-3)
    assert point.early_ui == pytest.approx((62.5 - 10 - 0) / 125, abs=0.01)
    assert point.late_ui == pytest.approx((62.5 - 10 - 0) / 125, abs=0.01)


def test_fixed_point_off_centre_is_lopsided_both_ways():
    bits = prbs7(127)
    start = 1e-9
    time, voltage = nrz(bits, start, high=0.25, low=0.05, rise=30e-12)
    late = measure.fixed_point(time, voltage, start + 0.7 * UI, bits, 0.15)
    early = measure.fixed_point(time, voltage, start + 0.3 * UI, bits, 0.15)
    print(f"late point {late}, early point {early}")
    assert late.late_ui == pytest.approx(0.3, abs=0.01) and late.early_ui == pytest.approx(0.7, abs=0.01)
    assert early.early_ui == pytest.approx(0.3, abs=0.01) and early.late_ui == pytest.approx(0.7, abs=0.01)


def test_fixed_point_counts_errors_at_a_high_threshold():
    bits = prbs7(127)
    start = 1e-9
    time, voltage = nrz(bits, start, high=0.25, low=0.05, rise=30e-12)
    point = measure.fixed_point(time, voltage, start + 0.5 * UI, bits, 0.30)
    assert point.errors == int(bits.sum())
    assert point.voltage_margin == pytest.approx(-0.05, abs=1e-3)
    assert point.early_ui == 0 and point.late_ui == 0


@pytest.mark.parametrize("bits, threshold", [([], 0.1), ([0, 2, 1], 0.1), ([0, 1, 0], float("nan"))])
def test_fixed_point_bad_input_raises(bits, threshold):
    time = np.linspace(0, 2e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.fixed_point(time, np.zeros(100), 0.5e-9, bits, threshold)


# Energy

def test_supply_energy_on_uneven_steps():
    time = np.array([0, 0.1, 0.15, 0.4, 0.9, 1.0]) * 1e-9
    current = 2e-3 * time / 1e-9
    voltage = np.full(time.shape, 0.7)
    whole = measure.supply_energy(time, voltage, current, 0, 1e-9)
    window = measure.supply_energy(time, voltage, current, 0.25e-9, 0.75e-9)
    print(f"whole {whole:.4g} J, window {window:.4g} J")
    assert whole == pytest.approx(0.7e-12, rel=1e-9)
    assert window == pytest.approx(0.35e-12, rel=1e-9)
    assert measure.supply_energy(time, voltage, -current, 0, 1e-9) == pytest.approx(-0.7e-12)


def test_resistor_energy():
    time = np.linspace(0, 1e-9, 7)
    v_a = np.full(time.shape, 0.5)
    v_b = np.full(time.shape, 0.1)
    forward = measure.resistor_energy(time, v_a, v_b, 40.0, 0, 1e-9)
    backward = measure.resistor_energy(time, v_b, v_a, 40.0, 0, 1e-9)
    assert forward == pytest.approx(4e-12) and backward == pytest.approx(4e-12)
    ramp = np.linspace(0, 0.4, 4001)
    fine = np.linspace(0, 1e-9, 4001)
    assert measure.resistor_energy(fine, ramp, 0 * ramp, 40.0, 0, 1e-9) == pytest.approx(
        0.16 / 3 / 40 * 1e-9, rel=1e-5)


def test_pj_per_bit():
    assert measure.pj_per_bit(4e-12, 256) == pytest.approx(4 / 256)
    with pytest.raises(measure.MeasureError):
        measure.pj_per_bit(4e-12, 0)
    with pytest.raises(measure.MeasureError):
        measure.pj_per_bit(np.nan, 256)


@pytest.mark.parametrize("begin, end", [(0.5e-9, 0.5e-9), (0.6e-9, 0.4e-9), (-1e-12, 0.5e-9),
                                        (0, 1.1e-9)])
def test_bad_energy_window_raises(begin, end):
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.supply_energy(time, np.ones(11), np.ones(11), begin, end)


def test_bad_energy_input_raises():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.supply_energy(time, np.ones(10), np.ones(11), 0, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.resistor_energy(time, np.ones(11), np.zeros(11), 0.0, 0, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.resistor_energy(time, np.full(11, np.nan), np.zeros(11), 40.0, 0, 1e-9)


# Bit alignment and clock edges

def test_find_start_recovers_delay():
    bits = prbs7(64)
    start = 3.1e-9
    time, voltage = nrz(bits, start, 0.25, 0.0, 30e-12)
    found = measure.find_start(time, voltage, bits, start - 0.6 * UI, start + 0.4 * UI)
    assert abs(found - start) < 2e-12


def test_find_start_is_not_fooled_by_one_ui_or_inversion():
    bits = prbs7(64)
    start = 3.1e-9
    time, voltage = nrz(bits, start, 0.25, 0.0, 30e-12)
    # a search window one UI away must not land on the true start
    found = measure.find_start(time, voltage, bits, start + 0.6 * UI, start + 1.4 * UI)
    assert abs(found - start) > 0.5 * UI
    # the inverted waveform scores worst at the true start
    inverted = measure.find_start(time, 0.25 - voltage, bits, start - 0.5 * UI, start + 0.5 * UI)
    assert abs(inverted - start) > 0.5 * UI


@pytest.mark.parametrize("bits", [[], [1, 1, 1], [0, 2, 1]])
def test_find_start_bad_bits_raise(bits):
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.find_start(time, np.zeros(100), bits, 0, 1e-10)


def test_rising_edges_known_clock():
    time = np.arange(0, 2e-9, 1e-12)
    phase = (time - 250e-12) * 2e9
    clock = ((phase % 1 < 0.5) & (phase >= 0)).astype(float)
    edges = measure.rising_edges(time, clock, 0.5)
    assert len(edges) == 4
    assert abs(edges[0] - 250e-12) < 2e-12
    assert np.allclose(np.diff(edges), 500e-12, atol=2e-12)
    # the complement rises where the clock falls
    falling = measure.rising_edges(time, 1.0 - clock, 0.5)
    assert abs(falling[0] - 500e-12) < 2e-12
    assert len(measure.rising_edges(time, clock, 0.5, after=0.6e-9)) == 3


def test_rising_edges_garbled_raise():
    with pytest.raises(measure.MeasureError):
        measure.rising_edges([0.0], [0.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.rising_edges([0.0, 1.0], [0.0, np.nan], 0.5)
