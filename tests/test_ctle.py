"""Read equaliser measurements"""

import numpy as np
import pytest

from dqslice import ctle, spice

F = np.geomspace(1e7, 4e10, 161)


def transfer(gain=0.9, zero=1.4e9, pole1=2.5e9, pole2=12e9):
    return ctle.model_gain(F, gain, zero, pole1, pole2)


# DC gain

def test_dc_gain_from_a_falling_output():
    vref = np.linspace(0.117, 0.122, 5)
    assert ctle.dc_gain(vref, 0.003 - 0.87 * vref) == pytest.approx(0.87, abs=1e-9)


def test_dc_gain_refuses_swapped_outputs():
    vref = np.linspace(0.117, 0.122, 5)
    with pytest.raises(ctle.CtleError, match="swapped"):
        ctle.dc_gain(vref, 0.87 * vref)


@pytest.mark.parametrize("vref, diff", [([0.1, 0.2], [0.0, -0.1]), ([0.1, 0.1, 0.2], [0, 0, -0.1]),
                                        ([0.1, 0.2, np.nan], [0, -0.1, -0.2]), ([], [])])
def test_dc_gain_refuses_short_or_garbled_sweeps(vref, diff):
    with pytest.raises(ctle.CtleError):
        ctle.dc_gain(vref, diff)


# Transfer

def test_boost_of_a_known_transfer():
    h = transfer()
    expected = 20 * np.log10(abs(ctle.model_gain(4e9, 0.9, 1.4e9, 2.5e9, 12e9)) / abs(h[0]))
    assert ctle.boost_db(F, h) == pytest.approx(expected, abs=0.01)
    assert 3.0 < expected < 4.5
    assert ctle.boost_db(F, 1 / h) == pytest.approx(-expected, abs=0.01)


def test_boost_rise_is_the_smallest_step():
    boosts = {0: 3.80, 1: 5.00, 2: 5.73, 3: 6.17}
    assert ctle.boost_rise_db(boosts) == pytest.approx(0.44, abs=1e-9)
    assert ctle.boost_rise_db({0: 1.0, 1: 3.0, 2: 5.0, 3: 6.0}) == pytest.approx(1.0, abs=1e-9)


def test_boost_rise_goes_negative_for_swapped_bits():
    swapped = {0: 3.80, 1: 5.73, 2: 5.00, 3: 6.17}
    assert ctle.boost_rise_db(swapped) == pytest.approx(-0.73, abs=1e-9)
    assert ctle.boost_rise_db({0: 6.17, 1: 5.73, 2: 5.00, 3: 3.80}) == pytest.approx(-1.20, abs=1e-9)


@pytest.mark.parametrize("boosts", [{0: 3.8, 1: 5.0, 3: 6.2}, {0: 3.8, 1: 5.0, 2: 5.7, 3: 6.2, 4: 6.5},
                                    {0: 3.8, 1: 5.0, 2: np.nan, 3: 6.2}, {}])
def test_boost_rise_refuses_a_missing_or_garbled_code(boosts):
    with pytest.raises(ctle.CtleError):
        ctle.boost_rise_db(boosts)


def test_gain_at_reads_between_points_and_refuses_outside():
    h = transfer()
    assert ctle.gain_at(F, h, 1e7) == pytest.approx(0.9, rel=1e-3)
    with pytest.raises(ctle.CtleError):
        ctle.gain_at(F, h, 5e10)
    with pytest.raises(ctle.CtleError):
        ctle.gain_at(F[::-1], h, 1e9)


def test_fit_finds_the_zero_and_poles():
    gain, zero, pole1, pole2 = ctle.fit_transfer(F, transfer())
    assert gain == pytest.approx(0.9, rel=0.02)
    assert zero == pytest.approx(1.4e9, rel=0.03)
    assert pole1 == pytest.approx(2.5e9, rel=0.03)
    assert pole2 == pytest.approx(12e9, rel=0.05)


def test_fit_tells_the_zero_from_the_pole():
    # a zero twice as high must come out twice as high
    _, zero, pole1, _ = ctle.fit_transfer(F, transfer(zero=2.8e9, pole1=5e9))
    assert zero == pytest.approx(2.8e9, rel=0.03)
    assert pole1 == pytest.approx(5e9, rel=0.03)


def test_fit_refuses_a_plain_low_pass_and_short_input():
    with pytest.raises(ctle.CtleError):
        ctle.fit_transfer(F, 1 / (1 + 1j * F / 3e9))
    with pytest.raises(ctle.CtleError):
        ctle.fit_transfer(F[:5], transfer()[:5])


# Pad loading and noise

def test_input_capacitance_of_a_capacitor():
    voltage = np.full(F.shape, 0.5 + 0.1j)
    current = 2j * np.pi * F * 10e-15 * voltage
    assert ctle.input_capacitance(F, current, voltage) == pytest.approx(10e-15, rel=1e-9)
    assert ctle.input_capacitance(F, -current, voltage) == pytest.approx(-10e-15, rel=1e-9)


def test_input_capacitance_needs_points_in_the_band():
    with pytest.raises(ctle.CtleError):
        ctle.input_capacitance(F[:20], np.ones(20), np.ones(20))


def test_integrated_noise_of_flat_and_one_pole_spectra():
    flat = np.full(F.shape, 10e-9)
    band = (1e7, 4e10)
    assert ctle.integrated_noise(F, flat, band) == pytest.approx(10e-9 * np.sqrt(4e10 - 1e7), rel=1e-3)
    corner = 5e9
    shaped = 10e-9 / np.sqrt(1 + (F / corner) ** 2)
    exact = 10e-9 * np.sqrt(corner * (np.arctan(4e10 / corner) - np.arctan(1e7 / corner)))
    assert ctle.integrated_noise(F, shaped, band) == pytest.approx(exact, rel=2e-3)


def test_integrated_noise_refuses_a_short_or_negative_spectrum():
    with pytest.raises(ctle.CtleError):
        ctle.integrated_noise(F[:100], np.full(100, 1e-9))
    bad = np.full(F.shape, 1e-9)
    bad[3] = -1e-9
    with pytest.raises(ctle.CtleError):
        ctle.integrated_noise(F, bad, (1e7, 4e10))


def test_pad_noise_adds_the_samplers_through_the_gain():
    assert ctle.pad_noise(1.0, 0.8) == pytest.approx(np.hypot(1.0, 1.25))
    assert ctle.pad_noise(1.0, 1.6) < ctle.pad_noise(1.0, 0.8)
    with pytest.raises(ctle.CtleError):
        ctle.pad_noise(1.0, 0.0)


def test_three_sigma_in_either_order():
    values = [1.0, 2.0, 3.0, 4.0]
    expected = 2.5 + 3 * np.std(values, ddof=1)
    assert ctle.three_sigma(values) == pytest.approx(expected)
    assert ctle.three_sigma(values[::-1]) == pytest.approx(expected)
    assert ctle.three_sigma([-v for v in values]) == pytest.approx(expected)
    with pytest.raises(ctle.CtleError):
        ctle.three_sigma([1.0])


# Transient figures

def test_compression_of_a_scaled_copy():
    small = np.sin(np.linspace(0, 20, 200)) * 0.01
    full = small * 8 * 0.9
    assert ctle.compression_db(full, small, 0.2, 0.025) == pytest.approx(-20 * np.log10(0.9), abs=1e-9)
    assert ctle.compression_db(small * 8, small, 0.2, 0.025) == pytest.approx(0.0, abs=1e-9)
    # runs handed in the wrong order are far from either answer
    assert ctle.compression_db(small, full, 0.2, 0.025) > 30


def test_compression_of_a_soft_limiter():
    bits = np.array(ctle.prbs7(127)) * 2 - 1.0
    small = 0.02 * bits
    full = 0.1 * np.tanh(8 * 0.02 * bits / 0.1)
    expected = -20 * np.log10(np.tanh(1.6) / 1.6)
    assert ctle.compression_db(full, small, 8.0, 1.0) == pytest.approx(expected, abs=1e-6)


def test_compression_refuses_opposite_runs():
    small = np.sin(np.linspace(0, 20, 200))
    with pytest.raises(ctle.CtleError):
        ctle.compression_db(-small, small, 1.0, 0.1)


def test_kick_is_half_the_change_with_the_last_decision():
    pad_high, pad_low = np.full(6, 0.128), np.full(6, 0.098)
    gain = 0.9
    kick = np.array([0.2, 0.1, 0.0, -0.1, 0.4, 0.0]) * 1e-3
    high = gain * pad_high + kick
    low = gain * pad_low - kick
    assert ctle.kick_residue(high, low, pad_high, pad_low, gain) == pytest.approx(0.4e-3 / gain, rel=1e-9)
    assert ctle.kick_residue(high[::-1], low[::-1], pad_high, pad_low, gain) == pytest.approx(0.4e-3 / gain)
    with pytest.raises(ctle.CtleError):
        ctle.kick_residue(low, high, pad_low, pad_high, gain)


def edges_wave(delay, sign=1.0):
    time = np.arange(0, 4000e-12, 1e-12)
    bits = ctle.prbs7(32)
    pad = np.array([bits[min(int(t // 125e-12), 31)] for t in time]) * 0.2
    shifted = np.array([bits[min(int(max(t - delay, 0) // 125e-12), 31)] for t in time]) * 0.2
    return time, pad, sign * (shifted - 0.1)


def test_crossing_delay_of_a_shifted_copy():
    time, pad, diff = edges_wave(12e-12)
    assert ctle.crossing_delay(time, pad, 0.1, diff) == pytest.approx(12e-12, abs=1e-12)
    time, pad, diff = edges_wave(30e-12)
    assert ctle.crossing_delay(time, pad, 0.1, diff) == pytest.approx(30e-12, abs=1e-12)


def test_crossing_delay_refuses_an_inverted_output():
    time, pad, diff = edges_wave(12e-12, sign=-1.0)
    with pytest.raises(ctle.CtleError):
        ctle.crossing_delay(time, pad, 0.1, diff)


def test_settle_time_of_an_exponential():
    time = np.arange(0, 3000e-12, 1e-12)
    start = 100e-12
    signal = np.where(time < start, 0.0, 0.1 * (1 - np.exp(-(time - start) / 100e-12)))
    found = ctle.settle_time(time, [signal], start, 50e-12, 3e-3)
    # 3 mV of 100 mV is 3.5 time constants; the window means are a little behind
    assert 300e-12 <= found <= 400e-12
    slower = np.where(time < start, 0.0, 0.1 * (1 - np.exp(-(time - start) / 200e-12)))
    assert ctle.settle_time(time, [signal, slower], start, 50e-12, 3e-3) > 600e-12


def test_settle_time_refuses_a_signal_that_still_moves():
    time = np.arange(0, 3000e-12, 1e-12)
    with pytest.raises(ctle.CtleError):
        ctle.settle_time(time, [time * 1e8], 100e-12, 50e-12, 3e-3)


def test_prbs7_has_its_period_and_balance():
    bits = ctle.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


# Headroom and reading runs

def test_headroom_takes_the_worst_of_each_kind_in_either_order():
    devices = {"nin1_a": ("d", "s"), "nin1_b": ("d", "s"), "ntail1_a": ("s", "vdd"), "ntail1_b": ("s", "vdd")}
    figures = {"headroom_zero_nin1_a": 0.03, "headroom_zero_nin1_b": 0.05, "headroom_one_ntail1_a": 0.02,
               "headroom_one_ntail1_b": 0.01, "headroom_one_nin1_a": -0.01, "headroom_one_nin1_b": 0.2,
               "headroom_zero_ntail1_a": 0.3, "headroom_zero_ntail1_b": 0.3}
    assert ctle.headroom(figures, devices) == (0.03, 0.01, -0.01)
    swapped = {key.replace("_a", "_x").replace("_b", "_a").replace("_x", "_b"): value
               for key, value in figures.items()}
    assert ctle.headroom(swapped, devices) == (0.03, 0.01, -0.01)


def test_device_nodes_of_the_cell():
    devices = ctle.device_nodes(spice.cells_text(["rx_ctle"]))
    assert len(devices) == 8
    assert devices["nin1_pad"] == ("mid_n", "src1_pad")
    assert devices["ntail2_n"] == ("src2_n", "vdd")
    with pytest.raises(ctle.CtleError):
        ctle.device_nodes(spice.cells_text(["sampler"]))


def test_read_table_both_layouts_and_garbage(tmp_path):
    one = tmp_path / "one.dat"
    one.write_text(" v-sweep  a  b\n 0 1 2\n 1 3 4\n")
    waves = ctle.read_table(one, ["a", "b"])
    assert list(waves["time"]) == [0, 1] and list(waves["b"]) == [2, 4]
    paired = tmp_path / "paired.dat"
    paired.write_text(" frequency a frequency b\n 1 5 1 6\n 2 7 2 8\n")
    assert list(ctle.read_table(paired, ["a", "b"])["a"]) == [5, 7]
    with pytest.raises(ctle.CtleError):
        ctle.read_table(paired, ["b", "a"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time a\n 0 1\n 1 nan\n")
    with pytest.raises(ctle.CtleError):
        ctle.read_table(garbled, ["a"])
    with pytest.raises(ctle.CtleError):
        ctle.read_table(tmp_path / "missing.dat", ["a"])


def test_mismatch_probes_must_differ():
    log = "\n".join(f"@n.xctle_a.{name}[delvtrand] = {value}" for name, value in
                    (("nin1_pad", 0.01), ("nin1_ref", -0.02), ("nin2_p", 0.003), ("nin2_n", 0.004)))
    assert len(ctle.parse_probes(log)) == 4
    with pytest.raises(ctle.CtleError):
        ctle.parse_probes(log.replace("0.004", "0.003"))
    with pytest.raises(ctle.CtleError):
        ctle.parse_probes(log.splitlines()[0])


# Decks

PARAMS = {"vdd": 0.665, "vddq": 0.475, "res_scale": 1.2, "cap_scale": 1.1}
VREF = np.linspace(0.0475, 0.19, 128)


def test_decks_place_every_instance_on_its_own_pad():
    devices = ctle.device_nodes(spice.cells_text(["rx_ctle"]))
    deck = ctle.transient_deck(PARAMS, 64, ctle.plan(), devices, ctle.transient_saves(devices))
    for tag in ctle.INSTANCES:
        assert f"Xctle_{tag} pad_in_{tag} vref boost0 boost1 en outp_{tag} outn_{tag}" in deck
        assert f"Xsample_e_{tag} outp_{tag} outn_{tag} clk_e" in deck
        assert f"Xsample_o_{tag} outp_{tag} outn_{tag} clk_o" in deck
    assert deck.count("vref_dac") == 1
    assert "copies=4" in deck


def test_offset_decks_draw_each_seed():
    first = ctle.offset_deck(PARAMS, VREF, 64, 1)
    second = ctle.offset_deck(PARAMS, VREF, 64, 2)
    assert ".option seed=1" in first and ".option seed=2" in second
    assert "rx_ctle mismatch=1" in first


def test_static_decks_keep_the_pad_quiet_only_for_noise():
    devices = ctle.device_nodes(spice.cells_text(["rx_ctle"]))
    assert "noisy=0" in ctle.ac_deck(PARAMS, VREF, 64)
    assert "noisy=0" not in ctle.dc_deck(PARAMS, VREF, 64, devices)
    with pytest.raises(ValueError):
        ctle.network(PARAMS, ["a"] * 9, ["0"] * 9, [], "0", "0", 2)


def test_characterise_refuses_bad_vref_input(tmp_path):
    with pytest.raises(ctle.CtleError):
        ctle.characterise(spice.header_text("tt"), spice.cells_text(), tmp_path, VREF[:100], 50)
    with pytest.raises(ctle.CtleError):
        ctle.characterise(spice.header_text("tt"), spice.cells_text(), tmp_path, VREF, 200)
    with pytest.raises(ctle.CtleError):
        ctle.characterise(spice.header_text("tt"), spice.cells_text(["sampler"]), tmp_path, VREF, 64)


def test_row_decks_leave_the_noise_out():
    deck = ctle.ac_deck(PARAMS, VREF, 64, noise=False)
    assert "\nnoise " not in deck and "noise.dat" not in deck
    assert all(f"wrdata ac_code{code}.dat" in deck for code in ctle.BOOST_CODES)
    assert deck.rstrip().endswith(".endc\n.end")
    assert "\nnoise v(xsample_e_a.in_gate" in ctle.ac_deck(PARAMS, VREF, 64)


def test_rows_refuse_bad_vref_input(tmp_path):
    with pytest.raises(ctle.CtleError):
        ctle.transfer_rows(spice.header_text("tt"), spice.cells_text(), tmp_path, VREF[:100], 50)
    with pytest.raises(ctle.CtleError):
        ctle.transfer_rows(spice.header_text("tt"), spice.cells_text(["sampler"]), tmp_path, VREF, 64)


def test_rows_fail_on_missing_or_garbled_inputs(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(spice.header_text("ss"))
    cells = tmp_path / "cells.spice"
    cells.write_text(spice.cells_text(["rx_ctle", "sampler"]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    assert ctle.main(["--rows"]) == 1
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert ctle.main(["--rows"]) == 1
    out = capsys.readouterr().out
    assert "failed" in out and "the cells hold no sampler_clock_load" in out
    assert " = " not in out
