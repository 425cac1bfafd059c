"""Sampler offset, aperture and VREF measurements"""

import re
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from dqslice import measure, sampler, spice
from dqslice.sampler import OutOfRange

VDD = 0.7
VREF = 0.12
PARAMS = {"vdd": VDD, "vddq": 0.5, "res_scale": 1.0, "cap_scale": 1.0}


# Offset from a decision ramp

def test_threshold_is_midpoint_of_the_switch():
    levels = np.arange(-10.0, 10.5, 0.5) * 1e-3
    decisions = (levels > -3.2e-3).astype(int)
    assert sampler.threshold_from_ramp(levels, decisions) == pytest.approx(-3.25e-3)


@pytest.mark.parametrize("value, direction", [(1, -1), (0, +1)])
def test_ramp_that_never_switches_says_which_way(value, direction):
    levels = np.linspace(0.11, 0.13, 9)
    with pytest.raises(OutOfRange) as error:
        sampler.threshold_from_ramp(levels, np.full(9, value))
    assert error.value.direction == direction


@pytest.mark.parametrize("decisions", [[0, 1, 0, 1], [1, 1, 0, 0], [0, 2, 1, 1]])
def test_ramp_with_bad_decisions_raises(decisions):
    with pytest.raises(measure.MeasureError):
        sampler.threshold_from_ramp([0.1, 0.2, 0.3, 0.4], decisions)


def test_ramp_that_falls_or_is_short_raises():
    with pytest.raises(measure.MeasureError):
        sampler.threshold_from_ramp([0.4, 0.3, 0.2, 0.1], [0, 0, 1, 1])
    with pytest.raises(measure.MeasureError):
        sampler.threshold_from_ramp([0.1, 0.2, 0.3], [0, 1])


# Aperture from a decision flip

DELAYS = np.arange(-10.0, 42.0, 2.0)


def test_rising_edge_flip():
    decisions = (DELAYS < 17.3).astype(int)
    assert sampler.flip_delay(DELAYS, decisions, rising=True) == pytest.approx(17.0)


def test_falling_edge_flip_in_either_order():
    decisions = (DELAYS >= 9.1).astype(int)
    assert sampler.flip_delay(DELAYS, decisions, rising=False) == pytest.approx(9.0)
    assert sampler.flip_delay(DELAYS[::-1], decisions[::-1], rising=False) == pytest.approx(9.0)


def test_swapped_edge_raises():
    decisions = (DELAYS < 17.3).astype(int)
    with pytest.raises(measure.MeasureError):
        sampler.flip_delay(DELAYS, decisions, rising=False)


def test_no_flip_raises():
    with pytest.raises(OutOfRange):
        sampler.flip_delay(DELAYS, np.ones(DELAYS.size, dtype=int), rising=True)
    with pytest.raises(measure.MeasureError):
        sampler.flip_delay([1.0, 1.0, 2.0], [1, 0, 0], rising=True)


# Figures over the seeds

def test_difference_three_sigma_in_both_orders():
    e = [1.0, 2.0, 3.0, 4.0]
    o = [0.0, 0.0, 0.0, 0.0]
    expected = 2.5 + 3 * np.std([1.0, 2.0, 3.0, 4.0], ddof=1)
    assert sampler.diff_3sigma(e, o) == pytest.approx(expected)
    assert sampler.diff_3sigma(o, e) == pytest.approx(expected)


def test_pooled_sigma_ignores_each_mean():
    e = [9.0, 11.0, 9.0, 11.0]
    o = [-1.0, 1.0, -1.0, 1.0]
    assert sampler.pooled_sigma(e, o) == pytest.approx(np.sqrt(8 / 6))


def test_offset_figures_need_matching_finite_lists():
    with pytest.raises(measure.MeasureError):
        sampler.diff_3sigma([1.0, 2.0], [1.0])
    with pytest.raises(measure.MeasureError):
        sampler.diff_3sigma([1.0, np.nan], [1.0, 2.0])


def test_vref_step_of_a_linear_string():
    volts = 0.05 + 0.15 * np.arange(128) / 127
    step, rising = sampler.vref_steps(volts)
    assert step == pytest.approx(0.15 / 127)
    assert rising


def test_vref_step_finds_the_largest_and_a_fall():
    volts = 0.05 + 0.15 * np.arange(128) / 127
    volts[40] += 0.0015
    step, rising = sampler.vref_steps(volts)
    assert step == pytest.approx(0.15 / 127 + 0.0015)
    assert not rising
    with pytest.raises(measure.MeasureError):
        sampler.vref_steps(volts[:100])


# Synthetic runs: clocks, a pad ramp and an ideal decision

def synthetic_ramp(offset_e, offset_o, aperture_ps=20.0, timing=None):
    """Waves of a run whose samplers decide pad > vref + offset at clock + aperture."""
    timing = timing or sampler.plan(VREF, 8.0, vernier=False)
    time = np.arange(0.0, timing.stop, 0.5) * 1e-12
    slope = (timing.ramp_high - timing.ramp_low) / ((timing.ramp_end - timing.ramp_start) * 1e-12)
    pad = np.clip(timing.ramp_low + slope * (time - timing.ramp_start * 1e-12),
                  timing.ramp_low, timing.ramp_high)
    phase = (time * 1e12 - sampler.CLOCK_FIRST_RISE) % sampler.STROBE_PERIOD_PS
    clk_e = np.where(phase < 125.0, VDD, 0.0)
    clk_e = np.convolve(clk_e, np.ones(20) / 20, mode="same")
    clk_o = VDD - clk_e
    waves = {"time": time, "v(dq_pad)": pad, "v(vref)": np.full(time.size, VREF),
             "v(clk_e)": clk_e, "v(clk_o)": clk_o}
    for side, offset in (("e", offset_e), ("o", offset_o)):
        q = np.zeros(time.size)
        for edge in sampler.clock_crossings(waves, f"v(clk_{side})", VDD):
            level = np.interp(edge + aperture_ps * 1e-12, time, pad)
            q[time >= edge + 50e-12] = VDD if level > VREF + offset else 0.0
        waves[f"v(q_{side})"] = q
    return waves, timing


def test_ramp_gives_each_sampler_its_own_offset():
    waves, timing = synthetic_ramp(-2.2e-3, 3.1e-3)
    found = sampler.ramp_thresholds(waves, timing, VDD, {"e": 20.0, "o": 20.0})
    assert 1e3 * (found["e"] - VREF) == pytest.approx(-2.2, abs=0.5)
    assert 1e3 * (found["o"] - VREF) == pytest.approx(3.1, abs=0.5)


def test_ramp_outside_the_offset_raises():
    waves, timing = synthetic_ramp(-12e-3, 0.0)
    with pytest.raises(OutOfRange):
        sampler.ramp_thresholds_one(waves, timing, VDD, {"e": 20.0}, "e")


def test_clock_to_q_of_synthetic_run():
    waves, _ = synthetic_ramp(-2.2e-3, 3.1e-3)
    assert sampler.clk_to_q(waves, VDD) == pytest.approx(50.0, abs=1.0)


# VREF and pad levels from the run from rest

def dc_waves(drift_mv=0.0, stop_early=False):
    """Waves that settle in each window to a level that follows the code."""
    windows = len(sampler.DC_CODES) + 1
    stop = windows * sampler.DC_WINDOW - (5000.0 if stop_early else 0.0)
    time_ps = np.arange(0.0, stop + 1.0, 10.0)
    window = np.minimum((time_ps // sampler.DC_WINDOW).astype(int), windows - 1)
    codes = np.array(sampler.DC_CODES + sampler.DC_CODES[-1:])[window]
    since = time_ps - window * sampler.DC_WINDOW
    creep = drift_mv * 1e-3 * since / sampler.DC_WINDOW
    waves = {"time": time_ps * 1e-12,
             "v(vref)": 0.05 + 0.15 * codes / 127 + 1e-6 + creep,
             "v(dq_pad)": np.where(window < windows - 1, 0.236, 0.115)}
    for k in range(sampler.VREF_CODES):
        waves[f"v(xvref.tap{k})"] = np.full(time_ps.size, 0.05 + 0.15 * k / 127)
    return waves


def test_dc_levels_at_the_window_ends():
    taps, points, pad_half = sampler.dc_levels(dc_waves())
    volts = sampler.vref_levels(taps, points)
    assert volts[0] == pytest.approx(0.05 + 1e-6)
    assert volts[127] == pytest.approx(0.20 + 1e-6)
    assert points[64][2] == pytest.approx(0.236)
    assert pad_half == pytest.approx(0.115)


def test_dc_levels_average_out_solver_ripple():
    waves = dc_waves()
    ripple = 0.15e-3 * np.where(np.arange(waves["time"].size) % 2, 1.0, -1.0)
    waves["v(vref)"] = waves["v(vref)"] + ripple
    taps, points, _ = sampler.dc_levels(waves)
    assert points[127][0] == pytest.approx(0.20 + 1e-6, abs=5e-6)


def test_dc_levels_that_still_move_or_stop_early_raise():
    with pytest.raises(measure.MeasureError):
        sampler.dc_levels(dc_waves(drift_mv=2.0))
    with pytest.raises(measure.MeasureError):
        sampler.dc_levels(dc_waves(stop_early=True))
    broken = dc_waves()
    broken["v(vref)"][17000:18500] = np.nan
    with pytest.raises(measure.MeasureError):
        sampler.dc_levels(broken)


def test_dc_deck_starts_from_rest_and_steps_the_codes():
    deck = sampler.dc_deck(PARAMS, 57)
    assert " uic" in deck and "\nop" not in deck and ".op" not in deck
    assert "Vdd vdd 0 PWL(0 0 200p 0.7)" in deck
    # bit 0 is low for codes 0 and 64 and high for 127
    line = next(text for text in deck.splitlines() if text.startswith("Vvc0 "))
    window = sampler.DC_WINDOW
    assert f"{2 * window:g}p 0 {2 * window + sampler.CODE_EDGE:g}p 0.7" in line
    assert f"{window + sampler.CODE_EDGE:g}p 0 " in line


def test_ramp_vref_is_the_mean_over_the_ramp():
    waves, timing = synthetic_ramp(0.0, 0.0)
    inside = (waves["time"] * 1e12 > timing.ramp_start) & (waves["time"] * 1e12 < timing.ramp_end)
    ripple = 1e-3 * np.sin(waves["time"] * 2 * np.pi / 250e-12)
    waves["v(vref)"] = np.where(inside, VREF, 0.0) + ripple
    assert sampler.ramp_vref(waves, timing) == pytest.approx(VREF, abs=1e-4)


def probe_log(values):
    names = [(side, device) for side in "eo" for device in sampler.MISMATCH_PROBES]
    return "\n".join(f"@n.xsample_{side}.{device}[delvtrand] = {value:.6e}"
                     for (side, device), value in zip(names, values))


def test_probes_each_draw_their_own_value():
    values = np.linspace(-2e-3, 2e-3, 8)
    assert len(sampler.parse_probes(probe_log(values))) == 8
    with pytest.raises(measure.MeasureError):
        sampler.parse_probes(probe_log([1e-3] * 8))
    with pytest.raises(measure.MeasureError):
        sampler.parse_probes(probe_log(values[:7]))


# Decks

def test_transient_deck_places_samplers_as_the_lane():
    timing = sampler.plan(VREF, 8.0, vernier=True)
    deck = sampler.transient_deck(PARAMS, 57, 58, timing, 0.47, seed=5,
                                  saves=sampler.SEED_VECTORS, retimer_load_ff=1.4)
    assert ".option seed=5" in deck
    assert "Xeq_ctle dq_pad vref eq_boost0 eq_boost1 ctle_en outp outn vdd 0 rx_ctle mismatch=1" in deck
    assert "Veq_boost0 eq_boost0_src 0 0\n" in deck and "Veq_boost1 eq_boost1_src 0 0.7" in deck
    assert "Xsample_e outp outn clk_e q_e qb_e vdd 0 sampler mismatch=1" in deck
    assert "Xsample_o outp outn clk_o q_o qb_o vdd 0 sampler mismatch=1" in deck
    assert "Xbuf clk_in clk_e clk_o vdd 0 dqs_buf" in deck
    # the byte's other seven clock loads of each phase as one instance of seven
    assert sampler.CLOCK_LOADS == 7
    assert "Xclock_load_e clk_e vdd 0 sampler_clock_load copies=7" in deck
    assert "Xclock_load_o clk_o vdd 0 sampler_clock_load copies=7" in deck
    assert deck.count("sampler_clock_load") == 2
    assert "Xdrv dout oe odt_en pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 dq_pad vdd vddq 0 lvstl_drv" in deck
    assert "Vodt odt_src 0 0.7" in deck and "Voe oe_src 0 0\n" in deck
    assert not [line for line in deck.splitlines() if line.startswith("X") and line.endswith(" odt")]
    nominal = sampler.transient_deck(PARAMS, 57, 58, timing, 0.47,
                                     saves=sampler.NOMINAL_VECTORS,
                                     ic_file="start0_nominal.spice")
    assert "mismatch=0" in nominal and "retimer" in nominal and "seed" not in nominal
    assert ".include start0_nominal.spice" in nominal and "Vdd vdd 0 0.7" in nominal
    assert " uic" not in nominal


def test_plan_reads_every_decision_before_the_stop():
    ramp = sampler.plan(VREF, 8.0, vernier=False)
    assert ramp.ramp_end - ramp.ramp_start == 16 * sampler.STROBE_PERIOD_PS
    assert ramp.stop == ramp.ramp_end + sampler.RAMP_TAIL
    last = ramp.ramp_end - sampler.STROBE_PERIOD_PS / 2
    assert last + sampler.DECISION_READ < ramp.stop
    both = sampler.plan(VREF, 8.0, vernier=True, vernier_first=-5.0)
    assert both.vernier_start == ramp.stop and both.vernier_first == -5.0
    assert both.vernier_end - both.vernier_start == sampler.VERNIER_CYCLES * sampler.STROBE_PERIOD_PS
    assert both.vernier_end + sampler.CHANNEL_DELAY_GUESS + sampler.DECISION_READ < both.stop


def test_vernier_data_moves_with_its_first_delay():
    early = sampler.dram_pwl(sampler.plan(VREF, 8.0, True, vernier_first=0.0), 0.47, 0.5)
    late = sampler.dram_pwl(sampler.plan(VREF, 8.0, True, vernier_first=7.0), 0.47, 0.5)
    times = [[float(word[:-1]) for word in text[4:-1].split()[0::2]] for text in (early, late)]
    shifted = [b - a for a, b in zip(*times)]
    assert shifted[3:-1] == pytest.approx([7.0] * len(shifted[3:-1]))
    assert shifted[:3] == pytest.approx([0.0] * 3)


def test_start_deck_settles_from_rest():
    deck = sampler.start_deck(PARAMS, 57, 58, 0.25, 0.118)
    assert "Vdd vdd 0 PWL(0 0 200p 0.7)" in deck and "Vdram dram_src 0 0.25" in deck
    assert ".ic v(xvref.vref_hold)=0.118 v(vref)=0.118" in deck
    assert " uic" in deck and "write start.raw" in deck


def raw_text(names, rows):
    lines = ["Title: start", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def test_start_values_take_the_last_point_of_each_node():
    names = (["time", "v(dq_pad)", "i(vdd)", "v(n.xbuf.nden#di)", "v(xchannel.ag1_b1)"]
             + [f"v(xvref.tap{k})" for k in range(60)] + ["v(q_e_ret)"])
    first = [0.0] * len(names)
    last = [1e-9, 0.116, -1e-3, 0.2, 0.1] + [0.05 + 1e-3 * k for k in range(60)] + [0.7]
    values = sampler.start_values(raw_text(names, [first, last]))
    assert values["dq_pad"] == pytest.approx(0.116)
    assert values["xvref.tap59"] == pytest.approx(0.109)
    assert "i(vdd)" not in values and "vdd" not in values
    assert not any("#" in name for name in values)
    held = sampler.ic_text(values, keep_retimer=False)
    assert "q_e_ret" not in held and "dq_pad" not in held and "xchannel" not in held
    assert ".ic v(xvref.tap59)=0.109" in held
    assert ".ic v(q_e_ret)=0.7" in sampler.ic_text(values, keep_retimer=True)
    with pytest.raises(measure.MeasureError):
        sampler.start_values(raw_text(names, [first, last])[:-40])
    with pytest.raises(measure.MeasureError):
        sampler.start_values(raw_text(names[:10], [first[:10], last[:10]]))


def test_network_rejects_codes_out_of_range():
    with pytest.raises(ValueError):
        sampler.network(PARAMS, 128, 58, "0", "0")


def test_bench_needs_the_cells(tmp_path):
    with pytest.raises(ValueError):
        sampler.Bench(".param vdd=0.7\n.param vddq=0.5\n.param res_scale=1\n.param cap_scale=1\n",
                      ".subckt sampler in ref clk q qb vdd vss\n.ends\n", tmp_path, 57)


def test_bench_drops_the_header_seed(tmp_path):
    cells = "".join(f".subckt {name} a\n.ends\n" for name in
                    ("sampler", "sampler_clock_load", "vref_dac", "dqs_buf", "retimer",
                     "lvstl_drv", "odt"))
    header = ("* tt\n.option seed=1\n.param vdd=0.7\n.param vddq=0.5\n.param res_scale=1\n"
              ".param cap_scale=1\n")
    sampler.Bench(header, cells, tmp_path, 57, log=lambda text: None)
    written = (tmp_path / "header.spice").read_text()
    assert "seed" not in written and "wire_scale=1" in written


# The equaliser's output: its level at a pad threshold, and the aperture taken there

def with_output(waves, gain=0.87, delay_ps=0.0, common=0.13):
    """The waves with outp and outn of an equaliser of this gain and delay about VREF."""
    time = waves["time"]
    late = np.interp(time - delay_ps * 1e-12, time, waves["v(dq_pad)"])
    waves = dict(waves)
    waves["v(outp)"] = common + gain * (late - VREF) / 2
    waves["v(outn)"] = common - gain * (late - VREF) / 2
    return waves


def test_output_levels_at_each_pad_threshold():
    waves, timing = synthetic_ramp(-2.2e-3, 3.1e-3)
    found = sampler.output_levels(with_output(waves), timing, {"e": VREF - 2.2e-3, "o": VREF + 3.1e-3})
    assert 1e3 * found["e"] == pytest.approx(0.87 * -2.2, abs=0.01)
    assert 1e3 * found["o"] == pytest.approx(0.87 * 3.1, abs=0.01)

    # swapped outputs fall with the pad, and a run that stops before the ramp has no line
    swapped = with_output(waves, gain=-0.87)
    with pytest.raises(measure.MeasureError):
        sampler.output_levels(swapped, timing, {"e": VREF})
    short = {name: values[waves["time"] < timing.ramp_start * 1e-12] for name, values in with_output(waves).items()}
    with pytest.raises(measure.MeasureError):
        sampler.output_levels(short, timing, {"e": VREF})


def synthetic_vernier(delay_ps, aperture_ps, gain=0.87):
    """A vernier run whose samplers decide the equaliser output at clock + aperture."""
    timing = sampler.plan(VREF, 8.0, vernier=True)
    time = np.arange(0.0, timing.stop, 0.5) * 1e-12
    period, edge = sampler.STROBE_PERIOD_PS, 20.0
    phase = (time * 1e12 - sampler.CLOCK_FIRST_RISE) % period
    clk_e = np.convolve(np.where(phase < period / 2, VDD, 0.0), np.ones(20) / 20, mode="same")

    # 1010 data whose rising edges start 30 ps before a clk_e crossing and slip later
    first = sampler.CLOCK_FIRST_RISE + period * np.ceil(
        (timing.vernier_start + 140.0 - sampler.CLOCK_FIRST_RISE) / period) - 30.0
    ui = sampler.UI_PS + sampler.VERNIER_SLIP / 2
    pad = np.zeros(time.size)
    for k in range(2 * sampler.VERNIER_CYCLES + 2):
        ramp = np.clip((time * 1e12 - (first + k * ui - edge / 2)) / edge, 0.0, 1.0)
        pad += (0.2 if k % 2 == 0 else -0.2) * ramp
    waves = with_output({"time": time, "v(dq_pad)": pad, "v(clk_e)": clk_e, "v(clk_o)": VDD - clk_e},
                        gain, delay_ps)
    output = waves["v(outp)"] - waves["v(outn)"]
    for side in "eo":
        q = np.zeros(time.size)
        for crossing in sampler.clock_crossings(waves, f"v(clk_{side})", VDD):
            decided = np.interp(crossing + aperture_ps * 1e-12, time, output) > 0
            q[time >= crossing + 50e-12] = VDD if decided else 0.0
        waves[f"v(q_{side})"] = q
    return waves, timing


# known answer: the output's aperture is the pad's plus the equaliser's delay, not less
def test_aperture_at_the_output_is_the_pad_aperture_plus_the_delay():
    waves, timing = synthetic_vernier(delay_ps=12.0, aperture_ps=8.0)
    pad = sampler.vernier_apertures(waves, timing, VDD, {"e": VREF, "o": VREF})
    output = sampler.vernier_apertures(sampler.at_output(waves), timing, VDD, {"e": 0.0, "o": 0.0})
    print(f"  aperture at the pad {pad}, at the output {output}")
    for side in "eo":
        assert output[side] == pytest.approx(8.0, abs=2.0)
        assert pad[side] == pytest.approx(8.0 - 12.0, abs=2.0)
    assert sampler.at_output(waves)["v(q_e)"] is waves["v(q_e)"]
    with pytest.raises(KeyError):
        sampler.at_output({name: values for name, values in waves.items() if name != "v(outn)"})


# Seeds side by side

# offsets in mV of each synthetic seed; seed 3 lies outside the first ramp and needs a shift
SEED_OFFSETS = {1: (-2.2, 3.1), 2: (4.0, -1.5), 3: (-12.5, -11.0), 4: (0.6, 5.4), 5: (-5.3, 2.0)}


class FakeBench:
    """A bench whose runs are synthetic ramps, the later seeds ending first."""

    def __init__(self, fail_seed=None):
        self.params = PARAMS
        self.runs = []
        self.starts = []
        self.lock = threading.Lock()
        self.fail_seed = fail_seed

    def log(self, text):
        print(text)

    def start_point(self, code, source_v, vref_start):
        self.starts.append(source_v)

    def transient(self, name, code, timing, pad_per_source, vref_start, seed, load_ff):
        time.sleep(0.02 * (6 - seed))
        with self.lock:
            self.runs.append(name)
        if seed == self.fail_seed:
            raise spice.SpiceError(f"ngspice exited 1, see {name}.log")
        offset_e, offset_o = SEED_OFFSETS[seed]
        waves, _ = synthetic_ramp(offset_e * 1e-3, offset_o * 1e-3, timing=timing)
        return waves, probe_log(np.linspace(-2e-3, 2e-3, 8) + seed * 1e-5)


def test_seed_offsets_come_in_seed_order():
    bench = FakeBench()
    seeds = [1, 2, 3, 4, 5]
    found = sampler.seed_offsets(bench, seeds, 58, VREF, 0.47, VREF, {"e": 20.0, "o": 20.0}, 1.4)
    print("seed offsets", found)
    assert found["e"] == pytest.approx([SEED_OFFSETS[seed][0] for seed in seeds], abs=0.5)
    assert found["o"] == pytest.approx([SEED_OFFSETS[seed][1] for seed in seeds], abs=0.5)
    # the later seeds ended first, so the order is the seeds' and not the runs'
    assert bench.runs.index("seed5") < bench.runs.index("seed1")
    # seed 3 kept its own shift, below the first ramp
    assert "seed3_shift1" in bench.runs and not any("shift" in name for name in bench.runs if "seed3" not in name)
    # the first ramp's start was asked for once, before any seed ran
    assert bench.starts == [pytest.approx(sampler.plan(VREF, sampler.SEED_RAMP_MV, False).ramp_low / 0.47)]


def test_a_failing_seed_fails_the_offsets():
    bench = FakeBench(fail_seed=2)
    before = threading.active_count()
    with pytest.raises(spice.SpiceError, match="seed2.log"):
        sampler.seed_offsets(bench, [1, 2, 3, 4, 5], 58, VREF, 0.47, VREF, {"e": 20.0, "o": 20.0}, 1.4)
    # no seed is left running once the error is raised
    assert threading.active_count() == before


def fake_spice(decks):
    """A stand-in for ngspice that writes the files its deck names, marked with the deck's seed."""
    names = (["time", "v(dq_pad)", "v(vref)"] + [f"v(xvref.tap{k})" for k in range(60)])

    def run(deck, folder, name="run", **options):
        seed = re.search(r"(?m)^\.option seed=(\d+)$", deck)
        mark = int(seed.group(1)) if seed else 0
        decks.append((name, deck))
        raw = re.search(r"(?m)^write (\S+)$", deck)
        if raw:
            rows = [[0.0] * len(names), [1e-9, 0.11, 0.118] + [0.05] * 60]
            (folder / raw.group(1)).write_text(raw_text(names, rows))
            return spice.Result({}, "", 1.0)
        data = re.search(r"(?m)^wrdata (\S+) (.*)$", deck)
        vectors = data.group(2).split()
        time.sleep(0.01 * (20 - mark))
        rows = [" ".join(["time"] + vectors)]
        rows += [" ".join(f"{value:.6g}" for value in [t * 1e-12] + [mark] * len(vectors)) for t in (0, 1, 2)]
        (folder / data.group(1)).write_text("\n".join(rows) + "\n")
        return spice.Result({}, probe_log(np.linspace(-2e-3, 2e-3, 8)), 2.0 + mark)
    return run


def test_each_seed_runs_in_its_own_files(tmp_path, monkeypatch):
    cells = "".join(f".subckt {name} a\n.ends\n" for name in
                    ("sampler", "sampler_clock_load", "vref_dac", "dqs_buf", "retimer",
                     "lvstl_drv", "odt"))
    header = ".param vdd=0.7\n.param vddq=0.5\n.param res_scale=1\n.param cap_scale=1\n"
    decks = []
    monkeypatch.setattr(sampler.spice, "run", fake_spice(decks))
    bench = sampler.Bench(header, cells, tmp_path, 57, log=lambda text: None)
    timing = sampler.plan(VREF, sampler.SEED_RAMP_MV, vernier=False)
    seeds = list(range(1, 9))

    def one(seed):
        return bench.transient(f"seed{seed}", 58, timing, 0.47, VREF, seed, 1.4)

    with ThreadPoolExecutor(4) as pool:
        results = list(pool.map(one, seeds))

    # every seed reads back its own data, which its run marked with its seed
    assert [int(waves["v(q_e)"][0]) for waves, _ in results] == seeds
    runs = [(name, deck) for name, deck in decks if name.startswith("seed")]
    starts = [(name, deck) for name, deck in decks if name.startswith("start")]
    assert sorted(name for name, _ in runs) == sorted(f"seed{seed}" for seed in seeds)
    assert [name for name, _ in starts] == ["start0"]
    # no two runs share a data file or an ic file, and the start writes its own raw file
    data = [re.search(r"(?m)^wrdata (\S+)", deck).group(1) for _, deck in runs]
    ic = [re.search(r"(?m)^\.include (\S+_ic\.spice)$", deck).group(1) for _, deck in runs]
    assert len(set(data)) == len(seeds) and len(set(ic)) == len(seeds)
    assert set(data) == {f"seed{seed}.dat" for seed in seeds}
    assert "write start0.raw" in starts[0][1] and "samples.dat" not in "".join(deck for _, deck in decks)
    assert all((tmp_path / name).is_file() for name in ic)
    # each seed keeps its own .option seed, and its CPU time is counted once
    assert sorted(int(re.search(r"(?m)^\.option seed=(\d+)$", deck).group(1)) for _, deck in runs) == seeds
    assert bench.cpu == pytest.approx(1.0 + sum(2.0 + seed for seed in seeds))
