"""Pulse response extraction"""

from pathlib import Path

import numpy as np
import pytest

from dqslice import measure, pulses, spice

CASES = Path(__file__).parent / "cases"
UI = pulses.UI
EDGE = pulses.DRAM_EDGE


# linear network solved in the frequency domain

def node_voltages(nodes, resistors, capacitors, drive, frequency):
    """Node voltages per volt of the source behind one of the resistors to ground, drive = (node, ohms)."""
    index = {name: k for k, name in enumerate(nodes)}
    omega = 2 * np.pi * frequency
    matrix = np.zeros((len(frequency), len(nodes), len(nodes)), dtype=complex)
    current = np.zeros((len(frequency), len(nodes)), dtype=complex)

    def stamp(a, b, admittance):
        for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if x is not None and y is not None:
                matrix[:, index[x], index[y]] += sign * admittance

    for a, b, ohms in resistors:
        stamp(a, b, np.full(len(frequency), 1 / ohms))
    for a, b, farads in capacitors:
        stamp(a, b, 1j * omega * farads)
    node, ohms = drive
    current[:, index[node]] = 1 / ohms
    return {name: value for name, value in
            zip(nodes, np.moveaxis(np.linalg.solve(matrix, current[..., None])[..., 0], 1, 0))}


def trapezoid_response(transfer, frequency, amplitude, start, width, rise, time_ps):
    """Response to a trapezoid whose 50 % points are start and start + width, in ps."""
    df = frequency[1]
    spectrum = (amplitude * width * np.sinc(frequency * width) * np.sinc(frequency * rise)
                * np.exp(-2j * np.pi * frequency * (start + width / 2)))
    count = 2 * (len(frequency) - 1)
    samples = np.fft.irfft(transfer * spectrum, n=count) * count * df
    grid = np.arange(count) / (count * df)
    return np.interp(np.asarray(time_ps) * 1e-12, grid, samples)


FREQUENCY = np.arange(0, 2 ** 14 + 1) * 50e6
LOAD = 20e-15
PAD = 200e-15 + 5e-15


def read_network(coupled_load=LOAD):
    """Read copy with the stand-ins: DRAM, victim pad and the aggressors' DRAM ends.

    The pad carries the driver's 40 ohm and its termination's 40 ohm.
    """
    nodes = ["dram", "pad", "ag1_d", "ag1_c", "ag2_d", "ag2_c"]
    resistors = [("dram", None, 40), ("dram", "pad", 10), ("pad", None, 40), ("pad", None, 40),
                 ("ag1_d", None, 40), ("ag1_d", "ag1_c", 10), ("ag1_c", None, 40),
                 ("ag2_d", None, 40), ("ag2_d", "ag2_c", 10), ("ag2_c", None, 40)]
    capacitors = [("dram", None, 200e-15), ("pad", None, PAD + coupled_load),
                  ("ag1_d", None, 200e-15), ("ag1_c", None, 200e-15),
                  ("ag2_d", None, 200e-15), ("ag2_c", None, 200e-15),
                  ("ag1_d", "pad", 20e-15), ("ag2_d", "pad", 10e-15)]
    return nodes, resistors, capacitors


@pytest.fixture(scope="module")
def linear_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("linear")
    cells = (CASES / "pulses_linear_cells.sp").read_text()
    text = (CASES / "pulses_linear_channel.sp").read_text()
    print("pulse run on linear stand-ins")
    result = pulses.extract(spice.header_text("tt"), cells, folder, 40, 50, channel_text=text,
                            carry_tail=False)
    return result, folder


def test_linear_load_is_the_stand_in_capacitance(linear_run):
    _, folder = linear_run
    deck = (folder / "pulses.sp").read_text()
    values = {line.split()[0]: float(line.split()[3]) for line in deck.splitlines()
              if line.startswith(("Cr_samplers", "Cw_samplers"))}
    assert sorted(values) == ["Cr_samplers_outn", "Cr_samplers_outp", "Cw_samplers_outn", "Cw_samplers_outp"]
    for value in values.values():
        assert value == pytest.approx(LOAD, rel=0.01)

    # the equaliser sits at each pad, on through the read and off through the write
    assert "Xr_ctle r_pad r_vref r_boost0 r_boost1 r_ctle_en r_outp r_outn vdd 0 rx_ctle" in deck
    assert "Xw_ctle w_pad w_vref w_boost0 w_boost1 w_ctle_en w_outp w_outn vdd 0 rx_ctle" in deck
    assert "Vs_r_ctle_en r_ctle_en_src 0 0.7" in deck and "Vs_w_ctle_en w_ctle_en_src 0 0\n" in deck
    assert "Vs_r_boost0 r_boost0_src 0 0\n" in deck and "Vs_r_boost1 r_boost1_src 0 0.7" in deck


# the driver terminates the DQ pads, and the odt block sits on the strobe pads only
def test_linear_deck_terminates_through_the_driver(linear_run):
    _, folder = linear_run
    deck = (folder / "pulses.sp").read_text()
    assert "Xr_drv r_dout r_oe r_odt_en pu0 " in deck and "Xw_drv w_dout w_oe w_odt_en pu0 " in deck
    assert "Vs_r_odt r_odt_en_src 0 0.7" in deck and "Vs_w_odt w_odt_en_src 0 0\n" in deck
    odt_pads = [line.split()[-4] for line in deck.splitlines() if line.startswith("X") and line.endswith(" odt")]
    assert odt_pads == ["rdqs_t_pad", "rdqs_c_pad"]


def test_linear_read_pulses_match_the_network(linear_run):
    result, _ = linear_run
    time = np.arange(len(result.read_victim)) * result.dt_ps
    nodes, resistors, capacitors = read_network()

    # victim from the DRAM, 50 % points at the launch and one UI on
    transfer = node_voltages(nodes, resistors, capacitors, ("dram", 40), FREQUENCY)["pad"]
    expected = trapezoid_response(transfer, FREQUENCY, 0.5, 0, UI * 1e-12, EDGE * 1e-12, time)
    error = np.max(np.abs(np.array(result.read_pad_victim) - expected))
    print(f"  read victim peak {1e3 * max(result.read_pad_victim):.2f} mV, worst error {1e6 * error:.1f} uV")
    assert error < 0.01 * expected.max()
    assert abs(result.read_zero_v) < 1e-6

    # the stand-in equaliser doubles pad less VREF, and its output is not yet referred
    assert result.read_gain == 1.0
    output = np.array(result.read_victim)
    assert np.max(np.abs(output - 2 * expected)) < 0.02 * expected.max()

    # each aggressor through its own coupling, 20 fF and 10 fF
    time = np.arange(len(result.read_aggressors[0])) * result.dt_ps
    for index, node in ((0, "ag1_d"), (1, "ag2_d")):
        transfer = node_voltages(nodes, resistors, capacitors, (node, 40), FREQUENCY)["pad"]
        expected = trapezoid_response(transfer, FREQUENCY, 0.5, 0, UI * 1e-12, EDGE * 1e-12, time)
        measured = np.array(result.read_pad_aggressors[index])
        assert np.allclose(np.array(result.read_aggressors[index]), 2 * measured, atol=1e-5)
        print(f"  aggressor {index + 1} peak {1e3 * measured.max():.3f} mV, "
              f"expected {1e3 * expected.max():.3f} mV")

        # the stand-in channel has no delay, so the next event's edge shows in the last 21 ps
        early = time < time[-1] - EDGE
        assert np.max(np.abs(measured - expected)[early]) < 0.02 * expected.max()
    first, second = (np.array(pulse)[time < time[-1] - EDGE] for pulse in result.read_pad_aggressors)
    assert first.max() > 1.5 * second.max()


def test_linear_strobe_reference_is_the_half_swing_instant(linear_run):
    result, _ = linear_run

    # each strobe pad settles between edges, so the pads cross at the 50 % point of one edge
    nodes = ["dram", "pad"]
    resistors = [("dram", None, 40), ("dram", "pad", 10), ("pad", None, 40)]
    capacitors = [("dram", None, 200e-15), ("pad", None, PAD + 5e-15)]
    transfer = node_voltages(nodes, resistors, capacitors, ("dram", 40), FREQUENCY)["pad"]
    time = np.arange(0, 600, 0.05)
    step = trapezoid_response(transfer, FREQUENCY, 0.5, 0, 2e-9, EDGE * 1e-12, time)
    crossing = time[np.argmax(step >= step.max() / 2)]
    print(f"  strobe reference {result.read_reference_ps:.2f} ps, expected {crossing:.2f} ps")
    assert result.read_reference_ps == pytest.approx(crossing, abs=0.5)


def test_linear_write_pulse_and_latency(linear_run):
    result, _ = linear_run
    time = np.arange(len(result.write_victim)) * result.dt_ps

    # a 500 ps nibble at half of 0.7 V behind 40 ohm, leaving the stand-in serialiser at the
    # launch, with odt_en low so that the pad holds no termination
    nodes = ["pad", "dram", "ag1_d", "ag1_c", "ag2_d", "ag2_c"]
    resistors = [("pad", None, 40), ("pad", "dram", 10), ("dram", None, 40),
                 ("ag1_d", "ag1_c", 10), ("ag1_c", None, 40), ("ag1_d", None, 40),
                 ("ag2_d", "ag2_c", 10), ("ag2_c", None, 40), ("ag2_d", None, 40)]
    capacitors = [("pad", None, PAD + LOAD), ("dram", None, 200e-15),
                  ("ag1_d", None, 200e-15), ("ag1_c", None, 200e-15),
                  ("ag2_d", None, 200e-15), ("ag2_c", None, 200e-15),
                  ("ag1_d", "pad", 20e-15), ("ag2_d", "pad", 10e-15)]
    transfer = node_voltages(nodes, resistors, capacitors, ("pad", 40), FREQUENCY)["dram"]
    rise = pulses.SOURCE_EDGE * 1e-12
    expected = trapezoid_response(transfer, FREQUENCY, 0.35, rise / 2, 500e-12, rise, time)
    error = np.max(np.abs(np.array(result.write_victim) - expected))
    print(f"  write victim peak {1e3 * max(result.write_victim):.2f} mV, worst error {1e6 * error:.1f} uV")
    assert error < 0.01 * expected.max()
    assert result.write_reference_ps == pytest.approx(pulses.bit_start(expected), abs=0.5)
    assert result.write_latency_ps == pytest.approx(560 + result.write_reference_ps)


def test_garbled_channel_raises(tmp_path):
    cells = (CASES / "pulses_linear_cells.sp").read_text()
    text = (CASES / "pulses_linear_channel.sp").read_text()
    text = text.replace(".ends channel_single", "Rbroken c\n.ends channel_single")
    with pytest.raises(spice.SpiceError):
        pulses.extract(spice.header_text("tt"), cells, tmp_path, 40, 50, channel_text=text)


# a driver without odt_en no longer fits the deck, which must fail
def test_driver_without_odt_en_fails(tmp_path):
    cells = (CASES / "pulses_linear_cells.sp").read_text()
    old = cells.replace("lvstl_drv dout oe odt_en pu0", "lvstl_drv dout oe pu0", 1)
    old = old.replace("B1 pad vss I=v(pad,vss)*v(odt_en,vss)/(0.7*40)\n", "", 1)
    assert ".subckt lvstl_drv dout oe pu0 " in old and "B1 " not in old
    text = (CASES / "pulses_linear_channel.sp").read_text()
    with pytest.raises(spice.SpiceError):
        pulses.extract(spice.header_text("tt"), old, tmp_path, 40, 50, channel_text=text)


def test_missing_or_garbled_run_output_raises(linear_run, tmp_path):
    _, folder = linear_run
    with pytest.raises(measure.MeasureError):
        pulses.read_run(tmp_path, pulses.Timing())
    lines = (folder / "pulses.dat").read_text().splitlines()
    (tmp_path / "pulses.dat").write_text("\n".join(lines[:1000] + ["1.0e-9 0.1 nan 0.2"] + lines[1000:]))
    with pytest.raises(measure.MeasureError):
        pulses.read_run(tmp_path, pulses.Timing())
    (tmp_path / "pulses.dat").write_text("\n".join(lines[:2000]) + "\n")
    with pytest.raises(measure.MeasureError):
        pulses.read_run(tmp_path, pulses.Timing())


# measurements on made-up waveforms

def test_input_capacitance_of_a_ramp():
    time = np.linspace(0, 1e-9, 1001)
    voltage = np.clip((time - 0.2e-9) / 0.5e-9, 0, 1) * 0.25
    current = -30e-15 * np.gradient(voltage, time)
    assert pulses.input_capacitance(time, current, 0.1e-9, 0.9e-9, 0.25) == pytest.approx(30e-15, rel=1e-3)
    assert pulses.input_capacitance(time, -current, 0.1e-9, 0.9e-9, 0.25) == pytest.approx(-30e-15, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        pulses.input_capacitance(time, current, 0.1e-9, 2e-9, 0.25)
    with pytest.raises(measure.MeasureError):
        pulses.input_capacitance(time, current, 0.1e-9, 0.9e-9, 0.0)


def trapezoid(time, start, width, height=1.0, edge=20.0):
    rise = np.clip((time - start + edge / 2) / edge, 0, 1)
    fall = np.clip((time - start - width + edge / 2) / edge, 0, 1)
    return height * (rise - fall)


def test_bit_start_of_a_known_pulse():
    time = np.arange(0, 1000.0)
    assert pulses.bit_start(trapezoid(time, 300, UI)) == pytest.approx(300, abs=0.01)
    assert pulses.bit_start(trapezoid(time, 300, UI, height=0.2)) == pytest.approx(300, abs=0.01)
    assert pulses.bit_start(trapezoid(time, 400, 2 * UI)) == pytest.approx(400 + UI / 2, abs=0.01)
    for bad in (np.zeros(1000), -trapezoid(time, 300, UI), np.full(1000, np.nan), trapezoid(time, 990, UI)):
        with pytest.raises(measure.MeasureError):
            pulses.bit_start(bad)


def test_strobe_reference_picks_the_launched_edge():
    time = np.arange(0, 3000.0, 0.5)
    true = sum(trapezoid(time, 1000 + 250 * k + 270, 125, 0.2) for k in range(-3, 4))
    complement = 0.2 - true
    assert pulses.strobe_reference(time, true, complement, 1000, 280) == pytest.approx(270, abs=0.01)
    assert pulses.strobe_reference(time, true, complement, 1000, 220) == pytest.approx(270, abs=0.01)
    assert pulses.strobe_reference(time, true, complement, 1000, 320) == pytest.approx(270, abs=0.01)

    # check a swapped pair finds the other edge, half a period on
    assert pulses.strobe_reference(time, complement, true, 1000, 380) == pytest.approx(395, abs=0.01)
    with pytest.raises(measure.MeasureError):
        pulses.strobe_reference(time, true * 0, complement * 0 + 0.1, 1000, 280)
    with pytest.raises(measure.MeasureError):
        pulses.strobe_reference(time, true, complement, 1000, 5000)


def test_quiet_level_refuses_a_moving_pad():
    time = np.arange(0, 1000.0)
    assert pulses.quiet_level(time, np.full(1000, 0.01), 900) == pytest.approx(0.01)
    with pytest.raises(measure.MeasureError):
        pulses.quiet_level(time, 1e-5 * time, 900)


def waves_for(timing, victim_mv=150.0, aggressor_mv=(-8.0, -4.0)):
    """Made-up run: trapezoid victim, negative crosstalk, strobe crossing 270 ps after launch."""
    time = np.arange(0, timing.stop + 1, 0.5)
    read = trapezoid(time, timing.victim_launch + 300, UI, victim_mv * 1e-3)
    write = trapezoid(time, timing.victim_launch + 350, UI, victim_mv * 1e-3)
    for launch, size in zip(timing.aggressor_launch, aggressor_mv):
        read = read + trapezoid(time, launch + 280, 40, size * 1e-3)
        write = write + trapezoid(time, launch + 280, 40, size * 1e-3)
    true = sum(trapezoid(time, timing.victim_launch + 250 * k + 270, 125, 0.2) for k in range(-3, 3))
    # the equaliser's outputs at a gain of 1.6, 20 ps behind the pad, about a low common mode
    late = np.interp(time - 20, time, read)
    return {"time": time * 1e-12, "v(r_pad)": read + 0.002, "v(w_dram)": write,
            "v(r_outp)": 0.12 + 0.8 * (late - 0.1), "v(r_outn)": 0.12 - 0.8 * (late - 0.1),
            "v(rdqs_t_pad)": true, "v(rdqs_c_pad)": 0.2 - true}


def test_pulses_from_made_up_waves():
    timing = pulses.Timing()
    result = pulses.pulses_from_waves(waves_for(timing), timing)
    assert result.read_zero_v == pytest.approx(0.002)
    assert max(result.read_pad_victim) == pytest.approx(0.150, abs=1e-6)
    assert pulses.bit_start(result.read_pad_victim) == pytest.approx(300, abs=0.5)
    assert min(result.read_pad_aggressors[0]) == pytest.approx(-0.008, abs=1e-6)
    assert min(result.read_pad_aggressors[1]) == pytest.approx(-0.004, abs=1e-6)

    # the read pulses are the output's, later by 20 ps and 1.6 times the pad's
    assert max(result.read_victim) == pytest.approx(0.240, abs=1e-5)
    assert pulses.bit_start(result.read_victim) == pytest.approx(320, abs=0.5)
    assert min(result.read_aggressors[0]) == pytest.approx(-0.0128, abs=1e-5)

    # the strobe reference comes from the pad, where the strobe is edge-aligned with the data
    assert result.read_reference_ps == pytest.approx(270, abs=0.01)
    assert result.write_reference_ps == pytest.approx(350, abs=0.5)
    assert result.write_latency_ps == pytest.approx(350 + pulses.SER4_LATENCY, abs=0.5)

    # check that the aggressors keep their order
    swapped = pulses.pulses_from_waves(waves_for(timing, aggressor_mv=(-4.0, -8.0)), timing)
    assert min(swapped.read_pad_aggressors[0]) == pytest.approx(-0.004, abs=1e-6)
    assert min(swapped.read_aggressors[0]) == pytest.approx(-0.0064, abs=1e-5)


def test_pulses_referred_to_the_pad():
    timing = pulses.Timing()
    raw = pulses.pulses_from_waves(waves_for(timing), timing)
    pad = pulses.referred(raw, 1.6)
    assert pad.read_gain == 1.6
    assert max(pad.read_victim) == pytest.approx(0.150, abs=1e-5)
    assert min(pad.read_aggressors[1]) == pytest.approx(-0.004, abs=1e-5)
    assert pad.read_zero_v == raw.read_zero_v and pad.write_victim == raw.write_victim
    assert raw.read_gain == 1.0
    for gain in (0.0, -1.6, float("nan")):
        with pytest.raises(measure.MeasureError):
            pulses.referred(raw, gain)
    with pytest.raises(measure.MeasureError):
        pulses.referred(pad, 1.6)


def test_pulses_from_bad_waves_raise():
    timing = pulses.Timing()
    waves = waves_for(timing, victim_mv=0.0)
    with pytest.raises(measure.MeasureError):
        pulses.pulses_from_waves(waves, timing)
    waves = waves_for(timing)
    del waves["v(w_dram)"]
    with pytest.raises(KeyError):
        pulses.pulses_from_waves(waves, timing)
    waves = waves_for(timing)
    waves["v(r_pad)"] = waves["v(r_pad)"] + 1e-6 * np.sin(waves["time"] * 1e12 / 10) * 1000
    with pytest.raises(measure.MeasureError):
        pulses.pulses_from_waves(waves, timing)
    waves = waves_for(timing)
    del waves["v(r_outn)"]
    with pytest.raises(KeyError):
        pulses.pulses_from_waves(waves, timing)
    waves = waves_for(timing)
    waves["v(r_outp)"] = waves["v(r_outp)"] + 1e-6 * np.sin(waves["time"] * 1e12 / 10) * 1000
    with pytest.raises(measure.MeasureError):
        pulses.pulses_from_waves(waves, timing)


def test_pda_eye_of_known_cursors():
    samples = int(UI)
    victim = np.zeros(10 * samples)
    for cursor, value in ((2, 0.010), (3, 0.150), (4, 0.030), (5, -0.005)):
        victim[cursor * samples + 60] = value
    eye, phase = pulses.pda_eye(victim)
    assert eye == pytest.approx(0.150 - 0.005 - 0.040)
    assert phase == 3 * samples + 60

    # each aggressor's negative cursors lower the one and its positive ones raise the zero
    aggressor = np.zeros(10 * samples)
    aggressor[[3 * samples + 60, 4 * samples + 60]] = (-0.004, 0.006)
    eye_with, _ = pulses.pda_eye(victim, [aggressor, 2 * aggressor])
    assert eye_with == pytest.approx(eye - 3 * 0.010)
    with pytest.raises(measure.MeasureError):
        pulses.pda_eye(victim[:100])


# the carried-on tail joins the window and sums to what missing_tail sizes
def test_tail_carries_on_the_channel_pulse():
    reference = pulses.linear_pulse(20000.0)
    window = 3000
    victim = 0.9 * reference[:window]
    tailed = pulses.with_tail(victim)
    assert tailed.size == reference.size
    assert np.allclose(tailed[window:], 0.9 * reference[window:], atol=1e-9)
    samples = int(round(pulses.UI / pulses.DT_PS))
    phase = int(np.argmax(victim)) % samples
    beyond = tailed[phase::samples][window // samples + (phase < window % samples):]
    assert beyond.sum() == pytest.approx(pulses.missing_tail(victim, reach_ps=20000.0), rel=0.02)
    doubled = pulses.with_tail(2 * victim)
    assert np.allclose(doubled[window:], 2 * tailed[window:], atol=1e-9)


def test_tail_of_a_short_pulse_fails():
    with pytest.raises(measure.MeasureError):
        pulses.with_tail(np.ones(100))
    with pytest.raises(measure.MeasureError):
        pulses.with_tail(np.full(3000, np.nan))
