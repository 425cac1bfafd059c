"""Read equaliser on the lane's pad network"""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize

from . import common, measure, spice, stimulus

UI_PS = 125.0
STROBE_PERIOD_PS = 250.0
NYQUIST_HZ = 4e9
VREF_CODES = 128
SEEDS = tuple(range(1, 17))
BOOST_CODES = (0, 1, 2, 3)
DEFAULT_BOOST = 2

# pad network: bench DRAM source and the driver's termination, both 40 ohm
PAD_FF = 200.0
DRAM_OHM = 40.0
TERM_OHM = 40.0
WIRE_FF_PER_UM = 0.20
PAD_WIRE_UM = 25.0
VREF_WIRE_UM = 15.0
SPINE_UM = 120.0
Q_LOAD_FF = 1.5
SAMPLERS_PER_PHASE = 8            # the byte's bits on each strobe phase
SOURCE_EDGE_PS = stimulus.edge_full_ps(20.0)
DRAM_EDGE_PS = stimulus.edge_full_ps(25.0)

# figures
VREF_STEP_CODES = 2               # the DC gain sweeps VREF over the code +- this
HEADROOM_STEPS = 10
AC_OFFSET_V = 0.010
AC_POINTS_PER_DECADE = 40
AC_START_HZ = 1e7
AC_STOP_HZ = 4e10
FIT_STOP_HZ = 1.6e10
FIT_TOLERANCE = 0.08              # largest miss of |H|, as a fraction
CIN_BAND_HZ = (2e9, 4e9)
NOISE_BAND_HZ = (1e6, 4e10)
SAMPLER_NOISE_MV = 1.0

# transient: full and small PRBS, and two static pads for the kick
ONE_AT_SS_V = 0.225               # pad one at ss, scaled with VDDQ at the other corners
VDDQ_SS = 0.475
SMALL_FRACTION = 0.125
KICK_OFFSET_V = 0.015
APERTURE_PS = 20.0
# en is high at the operating point, where every latch has a side, and then low for EN_OFF_PS
EN_FALL_PS = 100.0
EN_OFF_PS = 1000.0
EN_RISE_PS = EN_FALL_PS + EN_OFF_PS
SETTLE_WINDOW_PS = 1500.0         # en rise to the first data bit at the pad
PRBS_BITS = 64
TRAN_STEP_PS = 2.0
SETTLE_TOLERANCE_V = 3e-3
CLOCK_FIRST_RISE_PS = 300.0

INSTANCES = ("full", "small", "high", "low")


class CtleError(measure.MeasureError):
    pass


@dataclass
class CtleTables:
    dc_gain: float                        # pad minus VREF to outp minus outn, from the VREF step
    gain_dc_by_code: list                 # .ac at 10 MHz, per boost code
    gain_nyquist_by_code: list            # .ac at 4 GHz
    boost_db_by_code: list
    zero_ghz_by_code: list                # per code, each stage's fitted zero (one zero, two poles)
    pole_ghz_by_code: list                # per code, each stage's fitted first pole
    stage_pole_ghz: list                  # fitted highest pole of stage 1 and stage 2, default code
    compression_db: float                 # small-swing gain over full-swing gain, at the apertures
    noise_ctle_mv_rms: float
    noise_pad_mv_rms: float
    offset_mv: list
    offset_3sigma_mv: float
    cin_ff: float
    current_ma: float
    current_off_ua: float
    kick_mv: float
    headroom_mv: float                    # smallest V_sd less vdssat, static pad at a zero and a one
    headroom_input_mv: float
    headroom_tail_mv: float
    headroom_any_mv: float                # every input and tail device at both pad levels
    headroom_transient_mv: float          # the same devices over the full-swing PRBS
    output_cm_v: float
    delay_ps: float
    settle_ps: float
    decisions_wrong: int
    boost_code: int = DEFAULT_BOOST
    vref_code: int = 0
    seeds: list = field(default_factory=list)
    cpu_s: float = 0.0

    def figures(self):
        """Flat name = value figures."""
        found = {"dc_gain": self.dc_gain, "compression_db": self.compression_db,
                 "noise_ctle_mv_rms": self.noise_ctle_mv_rms, "noise_pad_mv_rms": self.noise_pad_mv_rms,
                 "offset_3sigma_mv": self.offset_3sigma_mv, "cin_ff": self.cin_ff,
                 "current_ma": self.current_ma, "current_off_ua": self.current_off_ua,
                 "kick_mv": self.kick_mv, "headroom_mv": self.headroom_mv,
                 "headroom_input_mv": self.headroom_input_mv, "headroom_tail_mv": self.headroom_tail_mv,
                 "headroom_any_mv": self.headroom_any_mv,
                 "headroom_transient_mv": self.headroom_transient_mv,
                 "output_cm_v": self.output_cm_v, "delay_ps": self.delay_ps, "settle_ps": self.settle_ps,
                 "decisions_wrong": self.decisions_wrong, "boost_code": self.boost_code,
                 "vref_code": self.vref_code}
        default = BOOST_CODES.index(self.boost_code)
        found.update(boost_db=self.boost_db_by_code[default], zero_ghz=min(self.zero_ghz_by_code[default]),
                     zero_ghz_high=max(self.zero_ghz_by_code[default]),
                     pole_ghz=min(self.pole_ghz_by_code[default]))
        for code in BOOST_CODES:
            found[f"gain_dc_code{code}"] = self.gain_dc_by_code[code]
            found[f"gain_4ghz_code{code}"] = self.gain_nyquist_by_code[code]
            found[f"boost_db_code{code}"] = self.boost_db_by_code[code]
            for stage in (1, 2):
                found[f"zero_ghz_code{code}_stage{stage}"] = self.zero_ghz_by_code[code][stage - 1]
                found[f"pole_ghz_code{code}_stage{stage}"] = self.pole_ghz_by_code[code][stage - 1]
        for stage, pole in enumerate(self.stage_pole_ghz, 1):
            found[f"stage{stage}_pole_ghz"] = pole
        for seed, offset in zip(self.seeds, self.offset_mv):
            found[f"offset_mv_seed{seed}"] = offset
        found["cpu_s"] = self.cpu_s
        return found


# Measurements

def _finite(name, *arrays):
    out = []
    for array in arrays:
        array = np.asarray(array)
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise CtleError(f"{name}: empty or not finite")
        out.append(array)
    return out


def dc_gain(vref_v, diff_v):
    """Gain from pad minus VREF to outp minus outn, from a sweep of VREF alone.

    The output falls as VREF rises, so the slope's sign is turned. A slope that rises
    means swapped outputs and raises.
    """
    vref_v, diff_v = _finite("dc gain", np.asarray(vref_v, float), np.asarray(diff_v, float))
    if vref_v.shape != diff_v.shape or vref_v.ndim != 1 or vref_v.size < 3:
        raise CtleError("dc gain: need three or more VREF points, one output each")
    if np.unique(vref_v).size != vref_v.size or np.ptp(vref_v) <= 0:
        raise CtleError("dc gain: VREF points repeat")
    slope = np.polyfit(vref_v, diff_v, 1)[0]
    if slope >= 0:
        raise CtleError(f"dc gain: output rises with VREF ({slope:+.3f}), the outputs are swapped")
    return float(-slope)


def gain_at(frequency, transfer, at_hz):
    """|H| at one frequency, linear in log frequency between points."""
    frequency, transfer = _finite("gain", np.asarray(frequency, float), np.asarray(transfer))
    if frequency.shape != transfer.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise CtleError("gain: frequencies must rise, one transfer value each")
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise CtleError(f"gain: {at_hz:.3g} Hz lies outside {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    return float(np.interp(np.log(at_hz), np.log(frequency), np.abs(transfer)))


def boost_db(frequency, transfer, at_hz=NYQUIST_HZ):
    """Gain at at_hz over the gain at the first frequency, in dB."""
    low = gain_at(frequency, transfer, np.asarray(frequency, float)[0])
    if low <= 0:
        raise CtleError("boost: no gain at the lowest frequency")
    return float(20 * np.log10(gain_at(frequency, transfer, at_hz) / low))


def boost_rise_db(boost_by_code):
    """Smallest rise of the boost from one code to the next, dB, from a mapping of code to boost.

    Every code of BOOST_CODES must be present, so a code that was not measured raises
    rather than leaving its step out. A boost that falls with the code gives a negative rise.
    """
    if set(boost_by_code) != set(BOOST_CODES):
        raise CtleError(f"boost rise: codes {sorted(boost_by_code)} where {list(BOOST_CODES)} were measured")
    (values,) = _finite("boost rise", [boost_by_code[code] for code in BOOST_CODES])
    return float(np.min(np.diff(values.astype(float))))


def model_gain(frequency, gain, zero, pole1, pole2):
    s = 1j * np.asarray(frequency, float)
    return gain * (1 + s / zero) / ((1 + s / pole1) * (1 + s / pole2))


def fit_transfer(frequency, transfer, stop_hz=FIT_STOP_HZ):
    """Gain, zero, first and second pole (Hz) of one zero and two poles fitted to |H|.

    The fit is least squares on log |H| up to stop_hz. The zero must lie below the first
    pole; a transfer that holds no zero there, or a fit that fails, raises.
    """
    frequency, transfer = _finite("fit", np.asarray(frequency, float), np.asarray(transfer))
    if frequency.shape != transfer.shape or frequency.size < 8 or np.any(np.diff(frequency) <= 0):
        raise CtleError("fit: need eight or more rising frequencies, one transfer value each")
    keep = frequency <= stop_hz
    if np.count_nonzero(keep) < 8:
        raise CtleError("fit: fewer than eight points below the fit's top frequency")
    f, magnitude = frequency[keep], np.abs(transfer[keep])
    if np.any(magnitude <= 0):
        raise CtleError("fit: zero gain")
    target = np.log(magnitude)

    def residual(x):
        gain, zero, pole1, pole2 = np.exp(x)
        with np.errstate(all="ignore"):
            miss = np.log(np.abs(model_gain(f, gain, zero, pole1, pole2))) - target
        return np.where(np.isfinite(miss), miss, 1e3)

    # start from the peak: the zero well below it and the poles about it
    peak = f[np.argmax(magnitude)]
    best = None
    for zero_start in (peak / 4, peak / 2, peak):
        start = np.log([magnitude[0], zero_start, 1.5 * zero_start, 3 * peak])
        result = optimize.least_squares(residual, start, method="lm", max_nfev=4000)
        if best is None or result.cost < best.cost:
            best = result
    if not best.success:
        raise CtleError(f"fit: {best.message}")
    gain, zero, pole1, pole2 = np.exp(best.x)
    pole1, pole2 = sorted((pole1, pole2))
    if not zero < pole1:
        raise CtleError(f"fit: zero {zero / 1e9:.2f} GHz lies above the first pole {pole1 / 1e9:.2f} GHz")
    worst = float(np.max(np.abs(best.fun)))
    if worst > FIT_TOLERANCE:
        raise CtleError(f"fit: misses |H| by {100 * worst:.1f} % somewhere")
    return float(gain), float(zero), float(pole1), float(pole2)


def input_capacitance(frequency, current, voltage, band=CIN_BAND_HZ):
    """Mean capacitance Im(I / V) / (2 pi f) over the band, I into the pin."""
    frequency, current, voltage = _finite("cin", np.asarray(frequency, float), np.asarray(current),
                                          np.asarray(voltage))
    if not frequency.shape == current.shape == voltage.shape:
        raise CtleError("cin: vectors differ in length")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 2:
        raise CtleError("cin: fewer than two points in the band")
    if np.any(np.abs(voltage[inside]) == 0):
        raise CtleError("cin: no voltage at the pin")
    admittance = current[inside] / voltage[inside]
    capacitance = np.imag(admittance) / (2 * np.pi * frequency[inside])
    return float(np.mean(capacitance))


def integrated_noise(frequency, density, band=NOISE_BAND_HZ):
    """RMS of a noise density (V per root Hz) over the band."""
    frequency, density = _finite("noise", np.asarray(frequency, float), np.asarray(density, float))
    if frequency.shape != density.shape or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise CtleError("noise: frequencies must rise and densities be positive")
    # a log sweep can stop a rounding short of its last decade
    if frequency[0] > band[0] * 1.01 or frequency[-1] < band[1] * 0.99:
        raise CtleError(f"noise: the spectrum does not span {band[0]:.3g} to {band[1]:.3g} Hz")
    grid = np.geomspace(max(band[0], frequency[0]), min(band[1], frequency[-1]), 4001)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-30) ** 2)))
    return float(np.sqrt(np.trapezoid(power, grid)))


def pad_noise(noise_ctle, gain, sampler_noise=SAMPLER_NOISE_MV):
    """The equaliser's and the samplers' noise at the pad, mV rms."""
    if not (gain > 0 and noise_ctle >= 0):
        raise CtleError("pad noise needs a positive gain")
    return float(np.hypot(noise_ctle, sampler_noise / gain))


def three_sigma(values):
    """|mean| plus 3 sigma of a list of offsets."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise CtleError("need two or more finite offsets")
    return float(abs(values.mean()) + 3 * values.std(ddof=1))


def compression_db(full, small, full_swing, small_swing):
    """Loss of gain of the full swing against the small one, in dB, at the same instants.

    Each output is taken about its own mean, and the full one is fitted to the small one
    by least squares. A positive answer is compression.
    """
    full, small = _finite("compression", np.asarray(full, float), np.asarray(small, float))
    if full.shape != small.shape or full.size < 8:
        raise CtleError("compression: need eight or more instants in both runs")
    if not (full_swing > 0 and small_swing > 0):
        raise CtleError("compression: swings must be positive")
    full, small = full - full.mean(), small - small.mean()
    if np.dot(small, small) <= 0:
        raise CtleError("compression: the small run does not move")
    ratio = np.dot(full, small) / np.dot(small, small)
    if ratio <= 0:
        raise CtleError("compression: the two runs move in opposite directions")
    return float(-20 * np.log10(ratio * small_swing / full_swing))


def kick_residue(diff_high, diff_low, pad_high, pad_low, gain):
    """Data-dependent kick at the apertures, pad-referred, V.

    One run has both samplers deciding 1, the other 0. Whatever of their output
    difference the pads' difference does not explain through the DC gain is the change of
    the kick with the last decision; half of it is the data-dependent part. The answer is
    the largest over the apertures given.
    """
    arrays = _finite("kick", *(np.asarray(a, float) for a in (diff_high, diff_low, pad_high, pad_low)))
    if len({a.shape for a in arrays}) != 1 or arrays[0].size < 2:
        raise CtleError("kick: need two or more apertures, equal in every vector")
    if not gain > 0:
        raise CtleError("kick: gain must be positive")
    diff_high, diff_low, pad_high, pad_low = arrays
    if np.any(pad_high <= pad_low):
        raise CtleError("kick: the high pad must sit above the low one")
    residue = (diff_high - diff_low) / gain - (pad_high - pad_low)
    return float(np.max(np.abs(residue)) / 2)


def crossing_delay(time, pad, level, diff, limit=UI_PS * 0.5e-12):
    """Mean time from each pad crossing of level to the next zero crossing of diff, in s.

    Each output crossing must carry the pad's direction and come within limit, so an
    output of the wrong sign finds no crossings and raises.
    """
    time, pad, diff = _finite("delay", np.asarray(time, float), np.asarray(pad, float), np.asarray(diff, float))
    if not time.shape == pad.shape == diff.shape:
        raise CtleError("delay: vectors differ in length")
    rises = measure.rising_edges(time, pad, level)
    falls = measure.rising_edges(time, -pad, -level)
    out_rises = measure.rising_edges(time, diff, 0.0)
    out_falls = measure.rising_edges(time, -diff, 0.0)
    edges = sorted([(t, +1) for t in rises] + [(t, -1) for t in falls])
    delays = []
    for index, (start, sense) in enumerate(edges):
        stop = min(edges[index + 1][0] if index + 1 < len(edges) else time[-1], start + limit)
        candidates = out_rises if sense > 0 else out_falls
        after = candidates[(candidates > start) & (candidates < stop)]
        if after.size:
            delays.append(after[0] - start)
    if len(delays) < 4:
        raise CtleError(f"delay: only {len(delays)} output crossings follow a pad crossing")
    return float(np.mean(delays))


def settle_time(time, signals, start, window, tolerance):
    """Time from start to the first window from which on every window's mean stays near the last.

    The windows are window long from start, and the last whole window gives the final
    value of each signal.
    """
    time = np.asarray(time, float)
    count = int((time[-1] - start) // window)
    if count < 3:
        raise CtleError("settle: fewer than three windows after the start")
    edges = start + window * np.arange(count + 1)
    settled_from = 0
    for signal in signals:
        (signal,) = _finite("settle", np.asarray(signal, float))
        if signal.shape != time.shape:
            raise CtleError("settle: vectors differ in length")
        means = np.array([_window_mean(time, signal, edges[k], edges[k + 1]) for k in range(count)])
        away = np.nonzero(np.abs(means - means[-1]) > tolerance)[0]
        if away.size and away[-1] >= count - 2:
            raise CtleError("settle: the signal still moves in its last windows")
        settled_from = max(settled_from, away[-1] + 1 if away.size else 0)
    return float(edges[settled_from] - start)


def _window_mean(time, signal, begin, end):
    grid = np.linspace(begin, end, 201)
    return float(np.mean(np.interp(grid, time, signal)))


def aperture_instants(time, clock, vdd, after, aperture=APERTURE_PS * 1e-12):
    """Rising clock crossings after a time, plus the aperture."""
    crossings = measure.rising_edges(time, clock, vdd / 2, after=after)
    if crossings.size < 2:
        raise CtleError("fewer than two clock edges in the window")
    return crossings + aperture


def prbs7(count, state=0x7F):
    """PRBS7 bits, x^7 + x^6 + 1."""
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


# Decks

def _wire(name, node, length_um):
    return f"C{name} {node} 0 {{{WIRE_FF_PER_UM * length_um:.4g}f*cap_scale*wire_scale}}"


def one_level(params):
    return ONE_AT_SS_V * params["vddq"] / VDDQ_SS


def device_nodes(cells):
    """Input and tail devices of rx_ctle: name to (drain, source), from the cell's text."""
    match = re.search(r"^\s*\.subckt\s+rx_ctle\b(.*?)^\s*\.ends", cells, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise CtleError("the cells hold no rx_ctle")
    found = {}
    for line in match.group(1).splitlines():
        words = line.split()
        if words and re.match(r"^n(in|tail)\d", words[0], re.IGNORECASE):
            found[words[0].lower()] = (words[1].lower(), words[3].lower())
    kinds = {name[:3] for name in found}
    if kinds != {"nin", "nta"} or len(found) < 8:
        raise CtleError(f"rx_ctle shows {len(found)} input and tail devices, expected eight")
    return found


PORTS = ("pad", "vref", "boost0", "boost1", "en", "outp", "outn", "vdd", "vss")


def _node(instance, name, tag):
    mapping = {"pad": f"pad_in_{tag}", "vref": "vref", "outp": f"outp_{tag}", "outn": f"outn_{tag}",
               "vdd": "vdd_ctle", "vss": "0"}
    return mapping.get(name, f"{instance}.{name}")


def headroom_lines(devices, tag):
    """Control lines that print V_sd less vdssat of every input and tail device of one instance."""
    instance = f"xctle_{tag}"
    lines = []
    for name, (drain, source) in sorted(devices.items()):
        d, s = _node(instance, drain, tag), _node(instance, source, tag)
        lines.append(f"let hr_{name} = v({s}) - v({d}) - @n.{instance}.{name}[vdssat]")
    return lines


def network(params, tags, pad_sources, vref_lines, clock_source, en_source, boost_code,
            mismatch=0, noiseless_pad=False):
    """The equaliser instances on their pad networks, with VREF, samplers and clocks.

    Every instance has its own pad (the bench DRAM source through 40 ohm and the driver's
    40 ohm termination, 200 fF and the 25 um wire) and its own two samplers, and all share
    one VREF DAC, the boost code, en and the strobe buffer. The strobe buffer drives the
    byte's eight sampler clocks on each phase, real ones first. With no clock_source both
    samplers rest in reset and the strobe buffer is left out.
    """
    vdd = params["vdd"]
    if not 1 <= len(tags) <= SAMPLERS_PER_PHASE:
        raise ValueError(f"{len(tags)} instances")
    quiet = " noisy=0" if noiseless_pad else ""
    lines = ["", "* supplies, the equaliser's own", f"Vdd vdd 0 {vdd:g}", f"Vddq vddq 0 {params['vddq']:g}",
             f"Vdd_ctle vdd_ctle 0 {vdd:g}"]
    lines += ["", "* controls through 50 ohm", f"Ven_src en_src 0 {en_source}", "Ren en_src en 50"]
    for bit in (0, 1):
        lines += [f"Vboost{bit}_src boost{bit}_src 0 {vdd * ((boost_code >> bit) & 1):g}",
                  f"Rboost{bit} boost{bit}_src boost{bit} 50"]
    lines += ["", "* read VREF and its wire"] + vref_lines + [_wire("wvref", "vref", VREF_WIRE_UM)]
    for tag, source in zip(tags, pad_sources):
        lines += ["", f"* pad {tag}",
                  f"Vpad_{tag} src_{tag} 0 {source}",
                  f"Rdram_{tag} src_{tag} pad_{tag} {DRAM_OHM:g}{quiet}",
                  f"Rterm_{tag} pad_{tag} 0 {TERM_OHM:g}{quiet}",
                  f"Cpad_{tag} pad_{tag} 0 {PAD_FF:g}f",
                  _wire(f"wpad_{tag}", f"pad_{tag}", PAD_WIRE_UM),
                  f"Vsense_{tag} pad_{tag} pad_in_{tag} 0",
                  f"Xctle_{tag} pad_in_{tag} vref boost0 boost1 en outp_{tag} outn_{tag} vdd_ctle 0 rx_ctle "
                  f"mismatch={mismatch}",
                  f"Xsample_e_{tag} outp_{tag} outn_{tag} clk_e q_e_{tag} qb_e_{tag} vdd 0 sampler",
                  f"Xsample_o_{tag} outp_{tag} outn_{tag} clk_o q_o_{tag} qb_o_{tag} vdd 0 sampler",
                  f"Cq_e_{tag} q_e_{tag} 0 {Q_LOAD_FF:g}f", f"Cq_o_{tag} q_o_{tag} 0 {Q_LOAD_FF:g}f"]
    if clock_source is None:
        lines += ["", "* both samplers held in reset", "Vclk_rest clk_rest 0 0",
                  "Rclk_e clk_rest clk_e 50", "Rclk_o clk_rest clk_o 50"]
        return lines
    loads = SAMPLERS_PER_PHASE - len(tags)
    lines += ["", "* strobe buffer, spine and the byte's other sampler clocks",
              f"Vclk clk_src 0 {clock_source}", "Rclk clk_src clk_in 50",
              "Xbuf clk_in clk_e clk_o vdd 0 dqs_buf",
              _wire("wspine_e", "clk_e", SPINE_UM), _wire("wspine_o", "clk_o", SPINE_UM)]
    if loads:
        lines += [f"Xclock_load_e clk_e vdd 0 sampler_clock_load copies={loads}",
                  f"Xclock_load_o clk_o vdd 0 sampler_clock_load copies={loads}"]
    return lines


def static_vref(code, vdd):
    lines = []
    for bit in range(7):
        lines += [f"Vvc{bit} vc{bit}_src 0 {vdd * ((code >> bit) & 1):g}", f"Rvc{bit} vc{bit}_src vc{bit} 50"]
    return lines + ["Xvref " + " ".join(f"vc{bit}" for bit in range(7)) + " vref vdd vddq 0 vref_dac"]


def _head(title, seed=None):
    lines = [title, ".include header.spice"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    # The VREF tree's unselected branches and the capacitor nodes of the boost switches that
    # are off have no DC path, and a fresh operating point then often ends in NaN. 1 nS from
    # every node to ground gives them one; 1 pS was not enough for the VREF DAC at ff.
    return lines + [".include cells.spice", ".option rshunt=1e9"]


AC_VECTORS = ["h_re", "h_im", "s1_re", "s1_im", "s2_re", "s2_im", "i_re", "i_im", "pad_re", "pad_im"]


def dc_deck(params, vref_v, vref_code, devices):
    """Operating point, headroom and the current with en low.

    Both samplers rest in reset: a sampler that evaluates flips its latch where a sweep
    crosses its threshold, and the sweep's next point then fails.
    """
    vdd = params["vdd"]
    pad_v = vref_v[vref_code]
    one = one_level(params)
    lines = _head("read equaliser, DC runs")
    lines += network(params, ["a"], [f"{2 * pad_v:.6g}"], static_vref(vref_code, vdd), None, f"{vdd:g}",
                     DEFAULT_BOOST)
    lines += ["", ".control",
              "* operating point at the VREF code",
              "op",
              "let output_cm = (v(outp_a) + v(outn_a)) / 2",
              "let current_ma = -1e3 * i(vdd_ctle)",
              "let pad_v = v(pad_a)",
              "echo \"output_cm_v = $&output_cm\"", "echo \"current_ma = $&current_ma\"",
              "echo \"pad_op_v = $&pad_v\"",
              "* headroom from the pad at a zero to a one, swept so that each point starts from the last",
              f"dc vpad_a 0 {2 * one:.6g} {2 * one / HEADROOM_STEPS:.6g}"]
    lines += headroom_lines(devices, "a")
    lines += ["let last = length(v(pad_a)) - 1", "let pad_zero = v(pad_a)[0]", "let pad_one = v(pad_a)[last]",
              "echo \"pad_zero_v = $&pad_zero\"", "echo \"pad_one_v = $&pad_one\""]
    lines += [f"let hz_{name} = hr_{name}[0]" for name in sorted(devices)]
    lines += [f"let ho_{name} = hr_{name}[last]" for name in sorted(devices)]
    lines += [f"echo \"headroom_zero_{name} = $&hz_{name}\"" for name in sorted(devices)]
    lines += [f"echo \"headroom_one_{name} = $&ho_{name}\"" for name in sorted(devices)]
    lines += ["* supply current with en low, swept down from en high",
              f"dc ven_src {vdd:g} 0 {-vdd / 4:g}",
              "let current_off_ua = -1e6 * i(vdd_ctle)[4]",
              "echo \"current_off_ua = $&current_off_ua\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_deck(params, vref_v, pad_code, code):
    """Operating point with VREF at one code and the pad held at the level of pad_code.

    Each code is its own run: a sweep that steps the code switches the VREF tree between
    points, and the next point then often fails.
    """
    vdd = params["vdd"]
    lines = _head(f"read equaliser, VREF code {code}")
    lines += network(params, ["a"], [f"{2 * vref_v[pad_code]:.6g}"], static_vref(code, vdd), None, f"{vdd:g}",
                     DEFAULT_BOOST)
    lines += ["", ".control", "op", "let diff = v(outp_a) - v(outn_a)", "let vref_v = v(vref)",
              "echo \"diff_v = $&diff\"", "echo \"vref_v = $&vref_v\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_deck(params, vref_v, vref_code, noise=True, boost_codes=BOOST_CODES):
    """.ac at each of boost_codes and .noise at the default code, with the samplers' clocks at rest.

    The strobe buffer leaves one sampler in reset and the other decided, as each is half
    the time. The pad sits AC_OFFSET_V above VREF so that the decided latch has a side.
    """
    unknown = [code for code in boost_codes if code not in BOOST_CODES]
    if unknown or not boost_codes:
        raise CtleError(f"boost codes {list(boost_codes)} are not a choice of {list(BOOST_CODES)}")
    vdd = params["vdd"]
    pad_v = vref_v[vref_code] + AC_OFFSET_V
    lines = _head("read equaliser, AC and noise")
    lines += network(params, ["a"], [f"dc {2 * pad_v:.6g} ac 1"], static_vref(vref_code, vdd), "0",
                     f"{vdd:g}", DEFAULT_BOOST, noiseless_pad=True)
    lines += ["", ".control", "set wr_vecnames"]
    for code in boost_codes:
        lines += [f"* boost code {code}",
                  f"alter vboost0_src dc = {vdd * (code & 1):g}",
                  f"alter vboost1_src dc = {vdd * (code >> 1):g}",
                  f"ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}",
                  "let h = (v(outp_a) - v(outn_a)) / v(pad_a)",
                  "let s1 = (v(xctle_a.mid_p) - v(xctle_a.mid_n)) / v(pad_a)",
                  "let s2 = (v(outp_a) - v(outn_a)) / (v(xctle_a.mid_p) - v(xctle_a.mid_n))",
                  "let h_re = real(h)", "let h_im = imag(h)", "let s1_re = real(s1)", "let s1_im = imag(s1)",
                  "let s2_re = real(s2)", "let s2_im = imag(s2)",
                  "let i_re = real(i(vsense_a))", "let i_im = imag(i(vsense_a))",
                  "let pad_re = real(v(pad_a))", "let pad_im = imag(v(pad_a))",
                  f"wrdata ac_code{code}.dat " + " ".join(AC_VECTORS)]
    if not noise:
        return "\n".join(lines + [".endc", ".end"]) + "\n"

    # noise where the even sampler's input pair sees it, behind its isolation resistors
    lines += ["* noise at the default code, the pad network's resistors left quiet",
              f"alter vboost0_src dc = {vdd * (DEFAULT_BOOST & 1):g}",
              f"alter vboost1_src dc = {vdd * (DEFAULT_BOOST >> 1):g}",
              f"noise v(xsample_e_a.in_gate, xsample_e_a.ref_gate) vpad_a dec {AC_POINTS_PER_DECADE} "
              f"{NOISE_BAND_HZ[0]:g} {NOISE_BAND_HZ[1]:g}",
              "setplot previous", "wrdata noise.dat onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def offset_deck(params, vref_v, vref_code, seed):
    """Operating point of one mismatch draw with the pad at the VREF level."""
    vdd = params["vdd"]
    lines = _head(f"read equaliser offset, seed {seed}", seed)
    lines += network(params, ["a"], [f"{2 * vref_v[vref_code]:.6g}"], static_vref(vref_code, vdd), "0",
                     f"{vdd:g}", DEFAULT_BOOST, mismatch=1)
    lines += ["", ".control", "op",
              "let diff = v(outp_a) - v(outn_a)", "let pad_less_vref = v(pad_a) - v(vref)",
              "echo \"diff_v = $&diff\"", "echo \"pad_less_vref_v = $&pad_less_vref\"",
              "print @n.xctle_a.nin1_pad[delvtrand] @n.xctle_a.nin1_ref[delvtrand] "
              "@n.xctle_a.nin2_p[delvtrand] @n.xctle_a.nin2_n[delvtrand]",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


PROBE = re.compile(r"^\s*@n\.xctle_a\.(\w+)\[delvtrand\]\s*=\s*(\S+)", re.MULTILINE)


def parse_probes(log):
    values = [float(value) for _, value in PROBE.findall(log)]
    if len(values) != 4:
        raise CtleError(f"{len(values)} of 4 device threshold shifts printed")
    if any(value == 0 for value in values) or len(set(values)) != len(values):
        raise CtleError("equaliser devices do not each draw their own threshold shift")
    return values


@dataclass
class Plan:
    """Times of the transient, ps."""

    first_bit: float
    bits: int
    stop: float


def plan(bits=PRBS_BITS):
    # the first bit's centre reaches the pad half a UI after its launch
    first = EN_RISE_PS + SETTLE_WINDOW_PS
    return Plan(first, bits, first + (bits + 2) * UI_PS)


def transient_deck(params, vref_code, timing, devices, saves):
    vdd = params["vdd"]
    one = one_level(params)
    centre = one / 2
    bits = prbs7(timing.bits)
    small_low, small_high = centre - SMALL_FRACTION * one / 2, centre + SMALL_FRACTION * one / 2

    def prbs(low, high):
        return stimulus.wrap(stimulus.pwl_bits(bits, timing.first_bit - UI_PS / 2, UI_PS, DRAM_EDGE_PS,
                                               2 * low, 2 * high, timing.stop, idle=0))

    sources = [prbs(0.0, one), prbs(small_low, small_high)]
    sources += [f"{2 * (centre + KICK_OFFSET_V):.6g}", f"{2 * (centre - KICK_OFFSET_V):.6g}"]
    clock = stimulus.wrap(stimulus.clock_pwl(CLOCK_FIRST_RISE_PS, STROBE_PERIOD_PS, SOURCE_EDGE_PS, 0.0, vdd,
                                             timing.stop))
    en = (f"PWL(0 {vdd:g} {EN_FALL_PS:g}p {vdd:g} {EN_FALL_PS + SOURCE_EDGE_PS:g}p 0 "
          f"{EN_RISE_PS:g}p 0 {EN_RISE_PS + SOURCE_EDGE_PS:g}p {vdd:g})")
    lines = _head("read equaliser, PRBS and kick")
    lines += network(params, list(INSTANCES), sources, static_vref(vref_code, vdd), clock, en, DEFAULT_BOOST)
    lines += ["", f".tran {TRAN_STEP_PS:g}p {timing.stop:.0f}p 0 {TRAN_STEP_PS:g}p", ".control",
              "save " + " ".join(saves), "run", "set wr_vecnames", "set wr_singlescale",
              "wrdata tran.dat " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transient_saves(devices):
    saves = ["v(vref)", "v(clk_e)", "v(clk_o)", "v(en)"]
    for tag in INSTANCES:
        saves += [f"v(pad_{tag})", f"v(outp_{tag})", f"v(outn_{tag})", f"v(q_e_{tag})", f"v(q_o_{tag})"]
    instance = "xctle_full"
    for name, (drain, source) in sorted(devices.items()):
        saves += [f"v({_node(instance, drain, 'full')})", f"v({_node(instance, source, 'full')})",
                  f"@n.{instance}.{name}[vdssat]"]
    return list(dict.fromkeys(saves))


# Reading the runs

def read_table(path, names):
    """A wrdata file of one scale and the named vectors, the scale under "time" whatever its name."""
    path = Path(path)
    if not path.is_file():
        raise CtleError(f"no {path.name} written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise CtleError(f"{path.name}: fewer than two rows")
    header, rows = [word.lower() for word in rows[0]], rows[1:]
    names = [name.lower() for name in names]
    # one scale in front, or the scale before every vector
    paired = len(header) == 2 * len(names) and len(set(header[0::2])) == 1
    if (header[1::2] if paired else header[1:]) != names:
        raise CtleError(f"{path.name}: columns {header} where {names} were asked for")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise CtleError(f"{path.name}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise CtleError(f"{path.name}: ragged or not finite")
    if paired and np.any(table[:, 0::2] != table[:, :1]):
        raise CtleError(f"{path.name}: vectors on different scales")
    columns = table[:, 1::2] if paired else table[:, 1:]
    waves = {"time": table[:, 0]}
    waves.update({name: columns[:, k] for k, name in enumerate(names)})
    return waves


def static_figures(log, devices):
    figures = spice.parse_figures(log)
    needed = ["output_cm_v", "current_ma", "pad_op_v", "current_off_ua"]
    needed += [f"headroom_zero_{name}" for name in devices] + [f"headroom_one_{name}" for name in devices]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise CtleError(f"static run printed no {', '.join(missing[:4])}")
    return figures


def headroom(figures, devices):
    """Smallest margins, V: input devices with the pad at a zero, tails at a one, and any
    device at either level."""
    inputs = [figures[f"headroom_zero_{name}"] for name in devices if name.startswith("nin")]
    tails = [figures[f"headroom_one_{name}"] for name in devices if name.startswith("ntail")]
    if not inputs or not tails:
        raise CtleError("headroom: no input or tail devices")
    either = [figures[f"headroom_{level}_{name}"] for name in devices for level in ("zero", "one")]
    return min(inputs), min(tails), min(either)


def transient_headroom(waves, devices, start):
    """Smallest V_sd less vdssat of the full-swing instance's devices after start, V."""
    time = np.asarray(waves["time"])
    keep = time >= start
    worst = np.inf
    instance = "xctle_full"
    for name, (drain, source) in devices.items():
        margin = (waves[f"v({_node(instance, source, 'full')})"] - waves[f"v({_node(instance, drain, 'full')})"]
                  - waves[f"@n.{instance}.{name}[vdssat]"])
        worst = min(worst, float(np.min(margin[keep])))
    return worst


# Running

def prepared_header(header):
    """The header without its seed, so that each draw sets its own, and with a wire scale."""
    header = re.sub(r"^\s*\.options?\s+seed\s*=\s*\S+\s*$", "", header, flags=re.MULTILINE | re.IGNORECASE)
    if not re.search(r"^\s*\.param\s+wire_scale\s*=", header, re.MULTILINE | re.IGNORECASE):
        header += "\n.param wire_scale=1\n"
    return header


CELLS = ("rx_ctle", "sampler", "sampler_clock_load", "vref_dac", "dqs_buf")


def check_cells(cells):
    for name in CELLS:
        if not re.search(rf"^\s*\.subckt\s+{name}\b", cells, re.MULTILINE | re.IGNORECASE):
            raise CtleError(f"the cells hold no {name}")


class Bench:
    """Files and runs of one corner in one folder."""

    def __init__(self, header, cells, folder, log=print):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.params = common.header_params(header)
        self.log = log
        self.cpu = 0.0
        header = prepared_header(header)
        check_cells(cells)
        self.devices = device_nodes(cells)
        (self.folder / "header.spice").write_text(header)
        (self.folder / "cells.spice").write_text(cells)

    def run(self, deck, name, nice=0):
        result = spice.run(deck, self.folder, name=name, repeat_steps=spice.finer_steps(deck) if ".tran" in deck
                           else (), log=self.log, nice=nice)
        self.cpu += result.cpu_s
        self.log(f"ctle: {name} took {result.cpu_s:.1f} CPU s")
        return result.log

    def waves(self, name, vectors):
        return read_table(self.folder / name, vectors)


def static_results(bench, vref_v, vref_code):
    """Figures of the static run: operating point, headroom, DC gain, transfers and noise."""
    log = bench.log
    devices = bench.devices
    log("ctle: static runs")
    figures = static_figures(bench.run(dc_deck(bench.params, vref_v, vref_code, devices), "dc"), devices)
    bench.run(ac_deck(bench.params, vref_v, vref_code), "ac")
    gain = stepped_gain(bench, vref_v, vref_code)
    input_margin, tail_margin, any_margin = headroom(figures, devices)
    by_code, transfers = code_transfers(bench)
    default = transfers[DEFAULT_BOOST]
    frequency = default["time"]
    stage_poles = by_code["high"][BOOST_CODES.index(DEFAULT_BOOST)]
    cin = input_capacitance(frequency, default["i_re"] + 1j * default["i_im"],
                            default["pad_re"] + 1j * default["pad_im"])
    noise = bench.waves("noise.dat", ["onoise_spectrum"])
    noise_ctle = 1e3 * integrated_noise(noise["time"], noise["onoise_spectrum"]) / gain
    log(f"ctle: DC gain {gain:.3f}, output common mode {figures['output_cm_v']:.4f} V, "
        f"{figures['current_ma']:.3f} mA, {figures['current_off_ua']:.3f} uA with en low, "
        f"input {1e15 * cin:.2f} fF, noise {noise_ctle:.3f} mV rms at the pad, "
        f"headroom {1e3 * input_margin:.1f} mV (inputs), {1e3 * tail_margin:.1f} mV (tails)")
    return {"dc_gain": gain, "by_code": by_code, "stage_poles": stage_poles, "cin_ff": 1e15 * cin,
            "noise_ctle_mv_rms": noise_ctle, "input_margin_v": input_margin, "tail_margin_v": tail_margin,
            "any_margin_v": any_margin,
            "output_cm_v": figures["output_cm_v"], "current_ma": figures["current_ma"],
            "current_off_ua": figures["current_off_ua"]}


def stepped_gain(bench, vref_v, vref_code):
    """DC gain from separate operating points at the VREF code and VREF_STEP_CODES each side."""
    low, high = vref_code - VREF_STEP_CODES, vref_code + VREF_STEP_CODES
    if low < 0 or high >= VREF_CODES:
        raise CtleError(f"VREF code {vref_code} too near the end of the range")
    steps = []
    for code in range(low, high + 1):
        found = spice.parse_figures(bench.run(step_deck(bench.params, vref_v, vref_code, code), f"step{code}"))
        if "diff_v" not in found or "vref_v" not in found:
            raise CtleError(f"VREF code {code} printed no output")
        steps.append((found["vref_v"], found["diff_v"]))
    return dc_gain(*zip(*steps))


def code_transfers(bench):
    """Gains, boost and each stage's fit at every boost code, from the files of the .ac run."""
    log = bench.log
    by_code = {"dc": [], "nyquist": [], "boost": [], "zero": [], "pole": [], "high": []}
    transfers = {}
    for code in BOOST_CODES:
        ac = bench.waves(f"ac_code{code}.dat", AC_VECTORS)
        transfers[code] = ac
        frequency = ac["time"]
        h = ac["h_re"] + 1j * ac["h_im"]
        by_code["dc"].append(gain_at(frequency, h, frequency[0]))
        by_code["nyquist"].append(gain_at(frequency, h, NYQUIST_HZ))
        by_code["boost"].append(boost_db(frequency, h))

        # each stage is one zero and two poles, the cascade is not
        fits = [fit_transfer(frequency, ac[f"{stage}_re"] + 1j * ac[f"{stage}_im"]) for stage in ("s1", "s2")]
        by_code["zero"].append([fit[1] / 1e9 for fit in fits])
        by_code["pole"].append([fit[2] / 1e9 for fit in fits])
        by_code["high"].append([fit[3] / 1e9 for fit in fits])
        log(f"ctle: code {code} gain {by_code['dc'][-1]:.3f}, {by_code['nyquist'][-1]:.3f} at 4 GHz, "
            f"boost {by_code['boost'][-1]:+.2f} dB; fitted stage 1 gain {fits[0][0]:.3f}, zero "
            f"{fits[0][1] / 1e9:.2f} GHz, poles {fits[0][2] / 1e9:.2f} and {fits[0][3] / 1e9:.2f} GHz; "
            f"stage 2 gain {fits[1][0]:.3f}, zero {fits[1][1] / 1e9:.2f} GHz, poles "
            f"{fits[1][2] / 1e9:.2f} and {fits[1][3] / 1e9:.2f} GHz")
    return by_code, transfers


def characterise(header_text, cells_text, folder, vref_v, vref_code, seeds=SEEDS, log=print):
    """Gain, boost, linearity, noise, offset, loading and kick at the corner of the header."""
    vref_v = np.asarray(vref_v, float)
    if vref_v.shape != (VREF_CODES,) or not np.all(np.isfinite(vref_v)):
        raise CtleError(f"need {VREF_CODES} finite VREF levels")
    if not 0 <= vref_code < VREF_CODES:
        raise CtleError(f"VREF code {vref_code} out of range")
    bench = Bench(header_text, cells_text, folder, log)
    params = bench.params
    devices = bench.devices

    # operating points, DC gain, transfers and noise
    static = static_results(bench, vref_v, vref_code)
    gain = static["dc_gain"]

    # PRBS at two swings and the kick, samplers clocked
    log("ctle: PRBS and kick transient")
    timing = plan()
    saves = transient_saves(devices)
    bench.run(transient_deck(params, vref_code, timing, devices, saves), "transient")
    waves = bench.waves("tran.dat", saves)
    tran = transient_figures(waves, params, timing, gain, vref_v[vref_code], devices)

    # offsets of the mismatch draws
    offsets = []
    for seed in seeds:
        seed_log = bench.run(offset_deck(params, vref_v, vref_code, seed), f"seed{seed}", nice=spice.DRAW_NICE)
        parse_probes(seed_log)
        seed_figures = spice.parse_figures(seed_log)
        if "diff_v" not in seed_figures or "pad_less_vref_v" not in seed_figures:
            raise CtleError(f"seed {seed} printed no output")
        # the pad less VREF that would zero the output
        offset = seed_figures["pad_less_vref_v"] - seed_figures["diff_v"] / gain
        offsets.append(1e3 * offset)
        log(f"ctle: seed {seed} offset {offsets[-1]:+.2f} mV")
    seeds = list(seeds)

    by_code = static["by_code"]
    tables = CtleTables(
        dc_gain=gain, gain_dc_by_code=by_code["dc"], gain_nyquist_by_code=by_code["nyquist"],
        boost_db_by_code=by_code["boost"], zero_ghz_by_code=by_code["zero"], pole_ghz_by_code=by_code["pole"],
        stage_pole_ghz=static["stage_poles"], compression_db=tran["compression_db"],
        noise_ctle_mv_rms=static["noise_ctle_mv_rms"],
        noise_pad_mv_rms=pad_noise(static["noise_ctle_mv_rms"], gain),
        offset_mv=offsets, offset_3sigma_mv=three_sigma(offsets) if len(offsets) >= 2 else 0.0,
        cin_ff=static["cin_ff"], current_ma=static["current_ma"], current_off_ua=static["current_off_ua"],
        kick_mv=tran["kick_mv"],
        headroom_mv=1e3 * min(static["input_margin_v"], static["tail_margin_v"]),
        headroom_input_mv=1e3 * static["input_margin_v"], headroom_tail_mv=1e3 * static["tail_margin_v"],
        headroom_any_mv=1e3 * static["any_margin_v"],
        headroom_transient_mv=tran["headroom_mv"], output_cm_v=static["output_cm_v"],
        delay_ps=tran["delay_ps"], settle_ps=tran["settle_ps"], decisions_wrong=tran["decisions_wrong"],
        vref_code=vref_code, seeds=seeds, cpu_s=bench.cpu)
    log(f"ctle: compression {tables.compression_db:.2f} dB, kick {tables.kick_mv:.3f} mV, delay "
        f"{tables.delay_ps:.1f} ps, settled {tables.settle_ps:.0f} ps after en, offset 3 sigma "
        f"{tables.offset_3sigma_mv:.2f} mV, {bench.cpu:.0f} CPU s")
    return tables


def transient_figures(waves, params, timing, gain, vref, devices):
    vdd = params["vdd"]
    time = waves["time"]
    first = timing.first_bit * 1e-12
    last = first + (timing.bits - 1) * UI_PS * 1e-12

    # apertures of both samplers over the PRBS, skipping the first two bits
    instants = np.sort(np.concatenate([aperture_instants(time, waves["v(clk_e)"], vdd, first + UI_PS * 1e-12),
                                       aperture_instants(time, waves["v(clk_o)"], vdd, first + UI_PS * 1e-12)]))
    instants = instants[instants < last]
    if instants.size < 16:
        raise CtleError(f"only {instants.size} apertures in the PRBS")
    one = one_level(params)

    def diff(tag):
        return waves[f"v(outp_{tag})"] - waves[f"v(outn_{tag})"]

    full = measure.sample(time, diff("full"), instants)
    small = measure.sample(time, diff("small"), instants)
    compression = compression_db(full, small, one, SMALL_FRACTION * one)

    # decisions of the full-swing samplers against the pad a UI before
    wrong = 0
    for side in "eo":
        crossings = measure.rising_edges(time, waves[f"v(clk_{side})"], vdd / 2, after=first + UI_PS * 1e-12)
        crossings = crossings[crossings < last]
        q = measure.sample(time, waves[f"v(q_{side}_full)"], crossings + 100e-12) > vdd / 2
        pad = measure.sample(time, waves["v(pad_full)"], crossings + APERTURE_PS * 1e-12 - 60e-12)
        wrong += int(np.count_nonzero(q != (pad > vref)))

    # kick on the shared outputs at each sampler's apertures, once settled
    kick_start = (EN_RISE_PS + 0.6 * SETTLE_WINDOW_PS) * 1e-12
    instants = np.sort(np.concatenate([aperture_instants(time, waves[f"v(clk_{side})"], vdd, kick_start)
                                       for side in "eo"]))
    instants = instants[instants < time[-1] - UI_PS * 1e-12]
    kick = kick_residue(*(measure.sample(time, values, instants) for values in
                          (diff("high"), diff("low"), waves["v(pad_high)"], waves["v(pad_low)"])), gain)

    delay = crossing_delay(time[time > first], waves["v(pad_small)"][time > first], one / 2,
                           diff("small")[time > first] - np.mean(small))
    settle = settle_time(time, [waves["v(outp_high)"], waves["v(outn_high)"]], EN_RISE_PS * 1e-12,
                         STROBE_PERIOD_PS * 1e-12, SETTLE_TOLERANCE_V)
    margin = transient_headroom(waves, devices, first)
    return {"compression_db": compression, "kick_mv": 1e3 * kick, "delay_ps": 1e12 * delay,
            "settle_ps": 1e12 * settle, "headroom_mv": 1e3 * margin, "decisions_wrong": wrong}


# Rows of the short equaliser bench

def transfer_rows(header, cells, folder, vref_v, vref_code, log=print):
    """DC gain from the VREF steps and the .ac at every boost code, with no noise, offsets or transient."""
    vref_v = np.asarray(vref_v, float)
    if vref_v.shape != (VREF_CODES,) or not np.all(np.isfinite(vref_v)):
        raise CtleError(f"need {VREF_CODES} finite VREF levels")
    bench = Bench(header, cells, folder, log)
    bench.run(ac_deck(bench.params, vref_v, vref_code, noise=False), "ac")
    gain = stepped_gain(bench, vref_v, vref_code)
    by_code, _ = code_transfers(bench)
    default = BOOST_CODES.index(DEFAULT_BOOST)
    rows = {"ctle_dc_gain": gain, "ctle_boost_db": by_code["boost"][default],
            "ctle_boost_rise_db": boost_rise_db(dict(zip(BOOST_CODES, by_code["boost"]))),
            "ctle_zero_ghz": min(by_code["zero"][default]), "ctle_zero_ghz_high": max(by_code["zero"][default])}
    for code, boost in zip(BOOST_CODES, by_code["boost"]):
        rows[f"ctle_boost_db_code{code}"] = boost
    rows["ctle_vref_code"] = vref_code
    return rows, bench.cpu


# VREF levels for a run from the command line

def vref_table(header, cells, folder, log=print):
    """VREF at every code: the string's taps at one operating point.

    Only gates load VREF, so at DC the output sits on its selected tap.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = common.header_params(header)
    (folder / "header.spice").write_text(prepared_header(header))
    (folder / "cells.spice").write_text(cells)
    lines = _head("read VREF taps")
    lines += [f"Vdd vdd 0 {params['vdd']:g}", f"Vddq vddq 0 {params['vddq']:g}"]
    lines += static_vref(0, params["vdd"])
    lines += ["", ".control", "op"]
    lines += [f"echo \"tap{code} = $&v(xvref.tap{code})\"" for code in range(VREF_CODES)]
    lines += [".endc", ".end"]
    result = spice.run("\n".join(lines) + "\n", folder, name="vref_table", log=log)
    levels = np.array([result.figures.get(f"tap{code}", np.nan) for code in range(VREF_CODES)])
    if not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0):
        raise CtleError("VREF taps missing or not rising with every code")
    return levels, result.cpu_s


HEADERS = {"ss_cold": ("ss", -10)}


def corner_header(corner):
    base, temp = HEADERS.get(corner, (corner, None))
    text = spice.header_text(base)
    if temp is not None:
        text = re.sub(r"^\.temp .*$", f".temp {temp}", text, flags=re.MULTILINE)
    return text


def rows_main(args):
    """The short bench: header and cells from signoff when it hands them over, else the corner's."""
    handed = spice.corner_from_env()
    if handed:
        folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", ".")) / "equaliser"
        corner = os.environ.get("SIGNOFF_CORNER", "signoff")
    else:
        corner = args.corner
        folder = args.folder or spice.ROOT / "build" / "ctle_rows" / corner
    print(f"ctle: rows at corner {corner}, run in {folder}", flush=True)
    try:
        if handed:
            header, cells = handed[0].read_text(), handed[1].read_text()
        else:
            header, cells = corner_header(corner), spice.cells_text()
        check_cells(cells)
        vref_v, vref_cpu = vref_table(header, cells, Path(folder) / "vref", lambda text: print(text, flush=True))
        params = common.header_params(header)
        code = args.vref_code if args.vref_code is not None else int(np.argmin(np.abs(vref_v - params["vddq"] / 4)))
        rows, cpu = transfer_rows(header, cells, folder, vref_v, code, log=lambda text: print(text, flush=True))
    except (spice.SpiceError, measure.MeasureError, ValueError, OSError) as error:
        print(f"ctle: failed: {error}", flush=True)
        return 1
    rows["ctle_rows_spice_cpu_s"] = cpu + vref_cpu
    for key, value in rows.items():
        print(f"{key} = {value:.6g}", flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read equaliser figures at one corner.")
    parser.add_argument("--corner", default="ss", choices=sorted(spice.corners()) + sorted(HEADERS))
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--vref-code", type=int, help="VREF code, else the code nearest VDDQ/4")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="mismatch seeds from 1")
    parser.add_argument("--rows", action="store_true",
                        help="DC gain and boost by code only, at signoff's corner when it runs the bench")
    args = parser.parse_args(argv)
    if args.rows:
        return rows_main(args)
    folder = args.folder or spice.ROOT / "build" / "ctle" / args.corner
    header, cells = corner_header(args.corner), spice.cells_text()

    def log(text):
        print(text, flush=True)

    log(f"ctle: corner {args.corner}, run in {folder}")
    try:
        vref_v, vref_cpu = vref_table(header, cells, folder / "vref", log)
        params = common.header_params(header)
        code = args.vref_code if args.vref_code is not None else int(np.argmin(np.abs(vref_v - params["vddq"] / 4)))
        tables = characterise(header, cells, folder, vref_v, code, seeds=tuple(range(1, args.seeds + 1)), log=log)
    except (spice.SpiceError, measure.MeasureError, ValueError) as error:
        log(f"ctle: failed: {error}")
        return 1
    for key, value in tables.figures().items():
        print(f"{key} = {value:.6g}", flush=True)
    print(f"vref_table_cpu_s = {vref_cpu:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
