"""Samplers and read VREF on the lane's pad network"""

import re
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import channel, common, impedance, measure, spice, stimulus

UI_PS = 125.0
STROBE_PERIOD_PS = 250.0
SOURCE_EDGE_PS = stimulus.edge_full_ps(20.0)
DRAM_EDGE_PS = stimulus.edge_full_ps(25.0)
DRAM_OHM = 40.0
WIRE_FF_PER_UM = 0.20
SEEDS = tuple(range(1, 17))
SEED_WORKERS = 4
VREF_CODES = 128
# A .noise run has no meaning for a clocked latch, so the budget figure is handed on.
NOISE_BUDGET_MV = 1.0
PARENTS = ("lvstl_drv",)
CLOCK_LOADS = 7                   # the other bits' sampler clocks on each phase

# bench timing, ps
CLOCK_FIRST_RISE = 300.0
CHANNEL_DELAY_GUESS = 280.0       # trace and pad charging, DRAM source to pad crossing
BUFFER_DELAY_GUESS = 35.0         # dqs_buf input to clk_e crossing
DECISION_READ = 200.0             # q read after its clock crossing, before the next decision
MAX_STEP = 2.0
SUPPLY_RAMP = 200.0               # every supply and static control from 0 V, started with uic
SEED_MAX_STEP = 4.0               # the seeds' ramps hold no fast edges
RAMP_TAIL = 250.0                 # ps after the ramp, for the last decision to be read

# offset ramps at the pad, around the expected threshold
NOMINAL_RAMP_MV = 8.0
SEED_RAMP_MV = 8.0
RAMP_STEP_MV = 1.0                # per decision of each sampler
RAMP_RETRIES = 3

# aperture vernier: data edges slide past the clock crossings
VERNIER_SLIP = 3.5                # ps a strobe period
VERNIER_CYCLES = 20
VERNIER_FIRST = 10.0              # placed pad crossing less clock crossing at the first cycle
VERNIER_RETRIES = 2


class OutOfRange(ValueError):
    """A ramp that never crossed the threshold; sign tells which way it lies."""

    def __init__(self, message, direction):
        super().__init__(message)
        self.direction = direction


@dataclass
class SamplerTables:
    offset_e_mv: list
    offset_o_mv: list
    offset_diff_3sigma_mv: float          # |mean| plus 3 sigma of e less o
    aperture_ps: float
    noise_mv_rms: float
    vref_v: list
    vref_step_mv_max: float
    offset_sigma_mv: float = 0.0          # pooled over both samplers, about each one's mean
    offset_mean_e_mv: float = 0.0
    offset_mean_o_mv: float = 0.0
    systematic_e_mv: float = 0.0          # nominal devices
    systematic_o_mv: float = 0.0
    aperture_rise_ps: float = 0.0         # even sampler, rising data edge
    aperture_fall_ps: float = 0.0         # odd sampler, falling data edge
    clk_to_q_ps: float = 0.0
    ctle_delay_ps: float = 0.0            # pad to equaliser output, from the two verniers
    retimer_load_ff: float = 0.0
    noise_from_budget: bool = True
    vref_code: int = 0
    pad_high_v: float = 0.0
    seeds: list = field(default_factory=list)         # none: the draws' figures are 0
    cpu_s: float = 0.0                    # the runs' own CPU time, summed


# Measurements on decisions

def threshold_from_ramp(levels, decisions):
    """Input level where the decisions of a rising ramp turn from 0 to 1.

    levels must rise. The answer is the midpoint of the last 0 and the first 1. A ramp
    that never switches raises OutOfRange, and one that switches more than once raises
    MeasureError.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.size < 2 or levels.shape != decisions.shape:
        raise measure.MeasureError("a ramp needs two or more levels, one decision each")
    if not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0):
        raise measure.MeasureError("ramp levels must be finite and rising")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise measure.MeasureError("decisions must be 0 or 1")
    if np.all(decisions == 1):
        raise OutOfRange("every decision was 1, the threshold lies below the ramp", -1)
    if np.all(decisions == 0):
        raise OutOfRange("every decision was 0, the threshold lies above the ramp", +1)
    switches = np.nonzero(np.diff(decisions) != 0)[0]
    if switches.size != 1 or decisions[0] != 0:
        raise measure.MeasureError(f"decisions switch {switches.size} times on a rising ramp")
    index = switches[0]
    return 0.5 * (levels[index] + levels[index + 1])


def flip_delay(delays, decisions, rising):
    """Data-edge delay after the clock crossing where the decision flips.

    For a rising data edge the decision is 1 while the edge comes early enough and 0
    after, and for a falling edge the other way round. The answer is the midpoint of the
    two delays around the single flip.
    """
    delays = np.asarray(delays, dtype=float)
    decisions = np.asarray(decisions)
    if delays.ndim != 1 or delays.size < 2 or delays.shape != decisions.shape:
        raise measure.MeasureError("a delay sweep needs two or more delays, one decision each")
    if not np.all(np.isfinite(delays)):
        raise measure.MeasureError("delays must be finite")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise measure.MeasureError("decisions must be 0 or 1")
    order = np.argsort(delays)
    delays, decisions = delays[order], decisions[order]
    if np.any(np.diff(delays) <= 0):
        raise measure.MeasureError("delays repeat")
    early = 1 if rising else 0
    if np.all(decisions == early) or np.all(decisions != early):
        raise OutOfRange("the decision never flips over the delay sweep",
                         +1 if np.all(decisions == early) else -1)
    switches = np.nonzero(np.diff(decisions) != 0)[0]
    if switches.size != 1 or decisions[0] != early:
        raise measure.MeasureError(f"the decision flips {switches.size} times over the sweep "
                                   f"or starts on the wrong side")
    index = switches[0]
    return 0.5 * (delays[index] + delays[index + 1])


def diff_3sigma(offsets_e, offsets_o):
    """3 sigma of the even less the odd offset, with its mean added to be safe."""
    e = np.asarray(offsets_e, dtype=float)
    o = np.asarray(offsets_o, dtype=float)
    if e.shape != o.shape or e.ndim != 1 or e.size < 2:
        raise measure.MeasureError("need equal lists of two or more offsets")
    if not (np.all(np.isfinite(e)) and np.all(np.isfinite(o))):
        raise measure.MeasureError("offsets must be finite")
    diff = e - o
    return float(abs(diff.mean()) + 3.0 * diff.std(ddof=1))


def pooled_sigma(offsets_e, offsets_o):
    """Offset sigma about each sampler's own mean, pooled over both."""
    e = np.asarray(offsets_e, dtype=float)
    o = np.asarray(offsets_o, dtype=float)
    if e.size < 2 or o.size < 2:
        raise measure.MeasureError("need two or more offsets of each sampler")
    squares = np.sum((e - e.mean()) ** 2) + np.sum((o - o.mean()) ** 2)
    return float(np.sqrt(squares / (e.size + o.size - 2)))


def vref_steps(volts):
    """Largest step between neighbouring codes, and whether every step rises."""
    volts = np.asarray(volts, dtype=float)
    if volts.shape != (VREF_CODES,) or not np.all(np.isfinite(volts)):
        raise measure.MeasureError(f"need {VREF_CODES} finite VREF levels")
    steps = np.diff(volts)
    return float(steps.max()), bool(np.all(steps > 0))


def decisions_at(time, q, clock_crossings, vdd):
    """Each decision, read from q a fixed time after its clock crossing."""
    values = measure.sample(time, q, np.asarray(clock_crossings) + DECISION_READ * 1e-12)
    return (values > vdd / 2).astype(int)


def nearest_crossings(crossings, instants):
    """The crossing nearest each instant, less the instant."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size == 0:
        raise measure.MeasureError("no data edges at the pad")
    index = np.searchsorted(crossings, instants)
    before = crossings[np.clip(index - 1, 0, crossings.size - 1)]
    after = crossings[np.clip(index, 0, crossings.size - 1)]
    pick = np.where(np.abs(before - instants) < np.abs(after - instants), before, after)
    return pick - instants


def falling_edges(time, voltage, level, after=None):
    return measure.rising_edges(time, -np.asarray(voltage), -level, after=after)


# Decks

def _bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def _wire(name, node, length_um):
    return f"C{name} {node} 0 {{{WIRE_FF_PER_UM * length_um:.4g}f*cap_scale*wire_scale}}"


def _rail(volts, ramped):
    return f"PWL(0 0 {SUPPLY_RAMP:g}p {volts:g})" if ramped else f"{volts:g}"


def _code_sources(prefix, value, width, vdd, ramped):
    lines = []
    for k, bit in enumerate(_bits(value, width)):
        lines += [f"V{prefix}{k} {prefix}{k}_src 0 {_rail(vdd, ramped) if bit else 0}",
                  f"R{prefix}{k} {prefix}{k}_src {prefix}{k} 50"]
    return lines


def _stepped_code(prefix, codes, window, vdd):
    """Code bits that hold codes[k] from k * window (ps), ramped up with the supplies."""
    lines = []
    for bit in range(7):
        levels = [vdd * ((code >> bit) & 1) for code in codes]
        points = [(0.0, 0.0), (SUPPLY_RAMP, levels[0])]
        for k in range(1, len(codes)):
            points += [(k * window, levels[k - 1]), (k * window + CODE_EDGE, levels[k])]
        text = " ".join(f"{t:g}p {v:g}" for t, v in points)
        lines += [f"V{prefix}{bit} {prefix}{bit}_src 0 PWL({text})",
                  f"R{prefix}{bit} {prefix}{bit}_src {prefix}{bit} 50"]
    return lines


def _swept_code(prefix, width, vdd, control):
    """Code bits from a swept control voltage that holds the code number."""
    lines = []
    for k in range(width):
        low, high = 2 ** k, 2 ** (k + 1)
        lines += [f"B{prefix}{k} {prefix}{k}_src 0 V={vdd}*(floor(v({control})/{low}+0.01)"
                  f"-2*floor(v({control})/{high}+0.01))",
                  f"R{prefix}{k} {prefix}{k}_src {prefix}{k} 50"]
    return lines


def network(params, pd_code, vref_code, dram_source, clock_source, mismatch=0,
            retimer_load_ff=None, ramped=False):
    """The lane's DQ pad, VREF, sampler clocks and retimer, driven from the bench.

    dram_source is the bench DRAM's source (SPICE value text) behind its 40 ohm and
    clock_source the dqs_buf input behind 50 ohm. vref_code None leaves the code bits to
    the caller. With retimer_load_ff the retimer is replaced by its measured input load.
    With ramped the supplies and static controls rise from 0 V, for a run started with uic.
    """
    if not 0 <= pd_code < 128 or (vref_code is not None and not 0 <= vref_code < 128):
        raise ValueError(f"codes out of range: pd {pd_code}, vref {vref_code}")
    vdd = params["vdd"]
    pd = " ".join(f"pd{k}" for k in range(7))
    pu = " ".join(f"pu{k}" for k in range(7))
    vc = " ".join(f"vc{k}" for k in range(7))
    lines = ["", "* supplies", f"Vdd vdd 0 {_rail(vdd, ramped)}",
              f"Vddq vddq 0 {_rail(params['vddq'], ramped)}"]

    lines += ["", "* channel, pads and bench DRAM, nominal at every corner",
              "Xchannel ag1_c dq_pad ag2_c ag1_d dram_pad ag2_d channel"]
    for pad in ("dq_pad", "dram_pad", "ag1_c", "ag1_d", "ag2_c", "ag2_d"):
        lines.append(f"Cpad_{pad} {pad} 0 200f")
    lines += [f"Vdram dram_src 0 {dram_source}", f"Rdram dram_src dram_pad {DRAM_OHM:g}"]
    for node in ("ag1_c", "ag1_d", "ag2_c", "ag2_d"):
        lines.append(f"Rquiet_{node} {node} 0 {DRAM_OHM:g}")

    # the driver's codes do nothing with oe low, so both take the pull-down code
    lines += ["", "* driver off, its termination on"]
    lines += (_code_sources("pd", pd_code, 7, vdd, ramped)
              + _code_sources("pu", pd_code, 7, vdd, ramped))
    lines += ["Vdout dout_src 0 0", "Rdout dout_src dout 50",
              "Voe oe_src 0 0", "Roe oe_src oe 50",
              f"Vodt odt_src 0 {_rail(vdd, ramped)}", "Rodt odt_src odt_en 50",
              f"Xdrv dout oe odt_en {pu} {pd} dq_pad vdd vddq 0 lvstl_drv",
              _wire("wpad", "dq_pad", 25)]

    lines += ["", "* read VREF"]
    if vref_code is not None:
        lines += _code_sources("vc", vref_code, 7, vdd, ramped)
    lines += [f"Xvref {vc} vref vdd vddq 0 vref_dac", _wire("wvref", "vref", 15)]

    lines += ["", "* equaliser at its default boost, on through the read"]
    lines += _code_sources("eq_boost", common.BOOST_DEFAULT, 2, vdd, ramped)
    lines += [f"Vctle_en ctle_en_src 0 {_rail(vdd, ramped)}", "Rctle_en ctle_en_src ctle_en 50"]
    lines += common.ctle_lines("eq_", "dq_pad", "vref", "outp", "outn", "ctle_en", mismatch=mismatch)

    lines += ["", "* samplers as the lane places them",
              f"Xsample_e outp outn clk_e q_e qb_e vdd 0 sampler mismatch={mismatch}",
              f"Xsample_o outp outn clk_o q_o qb_o vdd 0 sampler mismatch={mismatch}"]

    lines += ["", "* strobe buffer, spine and the byte's other fourteen sampler clocks",
              f"Vclk clk_src 0 {clock_source}", "Rclk clk_src clk_in 50",
              "Xbuf clk_in clk_e clk_o vdd 0 dqs_buf",
              _wire("wspine_e", "clk_e", 120), _wire("wspine_o", "clk_o", 120)]
    for phase in ("e", "o"):
        lines.append(f"Xclock_load_{phase} clk_{phase} vdd 0 sampler_clock_load copies={CLOCK_LOADS}")

    if retimer_load_ff is not None:
        lines += ["", "* retimer inputs as measured at this corner",
                  f"Cret_e q_e 0 {retimer_load_ff:.4g}f", f"Cret_o q_o 0 {retimer_load_ff:.4g}f"]
        return lines

    # sense the retimer's input charge through 0 V sources
    lines += ["", "* retimer and the logic edge",
              f"Vrd rd_src 0 {_rail(vdd, ramped)}", "Rrd rd_src rd_en 50",
              "Vsense_e q_e q_e_ret 0", "Vsense_o q_o q_o_ret 0",
              "Xret q_e_ret q_o_ret clk_e clk_o rd_en rdata0 rdata1 rdata2 rdata3 rclk vdd 0 retimer"]
    for node in ("rdata0", "rdata1", "rdata2", "rdata3", "rclk"):
        lines += [_wire(f"w{node}", node, 40), f"Cflop_{node} {node} 0 2f"]
    return lines


def _head(title, seed=None):
    lines = [title, ".include header.spice"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines + [".include cells.spice", ".include channel.spice"]


def dc_deck(params, pd_code):
    """VREF taps, the output at DC_CODES, and the pad with the DRAM high and at half swing.

    The deck starts from rest and holds each code for DC_WINDOW, so the end of each window
    serves as its operating point. A cold .op fails at ff, because the tree's unselected
    branches float and the latches give Newton no start.
    """
    vdd, vddq = params["vdd"], params["vddq"]
    windows = len(DC_CODES) + 1
    stop = windows * DC_WINDOW
    dram = (f"PWL(0 {vddq:g} {len(DC_CODES) * DC_WINDOW:g}p {vddq:g} "
            f"{len(DC_CODES) * DC_WINDOW + CODE_EDGE:g}p {vddq / 2:g})")
    lines = _head("vref and pad levels on the lane pad network")
    lines += network(params, pd_code, None, dram, "0", ramped=True)
    lines += ["", "* VREF codes, one a window, the last held for the pad at half swing"]
    lines += _stepped_code("vc", DC_CODES + DC_CODES[-1:], DC_WINDOW, vdd)
    lines += ["", f".tran {DC_WINDOW / 100:g}p {stop:g}p uic", ".control",
              "save " + " ".join(DC_VECTORS), "run",
              "set wr_vecnames", "set wr_singlescale",
              "wrdata vref_dc.dat " + " ".join(DC_VECTORS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# code 0 first, nearest the decoupling capacitor's start at 0 V
DC_CODES = (0, 64, 127)
DC_WINDOW = 60000.0               # ps, about ten VREF time constants at ss
CODE_EDGE = 20.0
SETTLED_MV = 0.1                  # largest drift over the last DC_DRIFT of a window
DC_DRIFT = 10000.0
DC_VECTORS = ["v(vref)", "v(dq_pad)"] + [f"v(xvref.tap{k})" for k in range(VREF_CODES)]


def dc_levels(waves):
    """Every tap, output, tap and pad at each of DC_CODES, and the pad at half swing.

    Each value is the mean over the last half of DC_DRIFT in its window, and a value whose
    mean moves by more than SETTLED_MV from the half before raises.
    """
    time = np.asarray(waves["time"]) * 1e12
    windows = len(DC_CODES) + 1
    if time.size < 2 or time[-1] < windows * DC_WINDOW - 1.0:
        raise measure.MeasureError("the VREF run stopped before its last window")

    def settled(name, window):
        # compare the means of two half spans, because single points carry the solver's ripple
        end = (window + 1) * DC_WINDOW - CODE_EDGE
        grid = np.linspace(end - DC_DRIFT, end, 201)
        values = np.interp(grid, time, waves[name])
        if not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"{name} is not finite")
        early, late = values[:100].mean(), values[101:].mean()
        if abs(late - early) > SETTLED_MV * 1e-3:
            raise measure.MeasureError(f"{name} still moves {1e3 * (late - early):+.3f} "
                                       f"mV at the end of window {window}")
        return float(late)

    points = {code: (settled("v(vref)", k), settled(f"v(xvref.tap{code})", k),
                     settled("v(dq_pad)", k)) for k, code in enumerate(DC_CODES)}
    pad_half = settled("v(dq_pad)", windows - 1)
    tap_v = np.array([settled(f"v(xvref.tap{k})", windows - 1) for k in range(VREF_CODES)])
    return tap_v, points, pad_half


def vref_levels(tap_v, points):
    """Output at every code: its tap plus the tree drop, interpolated between DC_CODES."""
    codes = sorted(points)
    drops = [points[code][0] - points[code][1] for code in codes]
    return np.asarray(tap_v) + np.interp(np.arange(VREF_CODES), codes, drops)


@dataclass
class Plan:
    """Source waveforms and the windows in which they are read, times in ps."""

    stop: float
    ramp_start: float
    ramp_end: float
    ramp_low: float             # V at the pad
    ramp_high: float
    vernier_start: float = 0.0
    vernier_end: float = 0.0
    vernier_first: float = VERNIER_FIRST


def plan(centre_v, half_span_mv, vernier, vernier_first=VERNIER_FIRST):
    """Timing of one run: clock start, ramp at the pad, then the vernier if asked."""
    decisions = int(round(2 * half_span_mv / RAMP_STEP_MV)) + 1
    ramp_start = CLOCK_FIRST_RISE + 2 * STROBE_PERIOD_PS
    ramp_end = ramp_start + (decisions - 1) * STROBE_PERIOD_PS
    stop = ramp_end + RAMP_TAIL
    result = Plan(stop, ramp_start, ramp_end, centre_v - half_span_mv * 1e-3,
                  centre_v + half_span_mv * 1e-3)
    if vernier:
        result.vernier_start = stop
        result.vernier_end = stop + VERNIER_CYCLES * STROBE_PERIOD_PS
        result.vernier_first = vernier_first
        result.stop = result.vernier_end + CHANNEL_DELAY_GUESS + RAMP_TAIL
    return result


def dram_pwl(timing, pad_per_source, vddq):
    """Bench DRAM source: the ramp, then 1010 data whose edges slip past the clock."""
    low = timing.ramp_low / pad_per_source
    high = timing.ramp_high / pad_per_source
    launch_start = timing.ramp_start - CHANNEL_DELAY_GUESS
    launch_end = timing.ramp_end - CHANNEL_DELAY_GUESS
    points = [(0.0, low), (launch_start, low), (launch_end, high)]
    if timing.vernier_end > timing.vernier_start:
        # the first edge lands on a clk_e crossing plus VERNIER_FIRST
        first_crossing = CLOCK_FIRST_RISE + BUFFER_DELAY_GUESS + STROBE_PERIOD_PS * np.ceil(
            (timing.vernier_start - CLOCK_FIRST_RISE) / STROBE_PERIOD_PS)
        ui = UI_PS + VERNIER_SLIP / 2
        edges = 2 * VERNIER_CYCLES + 2
        first = first_crossing + timing.vernier_first - CHANNEL_DELAY_GUESS
        points.append((first - ui - DRAM_EDGE_PS / 2, high))
        points.append((first - ui + DRAM_EDGE_PS / 2, 0.0))
        level = 0.0
        for k in range(edges):
            middle = first + k * ui
            target = vddq if level == 0.0 else 0.0
            points += [(middle - DRAM_EDGE_PS / 2, level), (middle + DRAM_EDGE_PS / 2, target)]
            level = target
    points.append((timing.stop, points[-1][1]))
    return "PWL(" + " ".join(f"{t:.3f}p {v:.6g}" for t, v in points) + ")"


START_WINDOW = 20000.0            # ps from rest, clocks stopped
START_KEPT = 1000.0
START_RAW = "start.raw"
START_REUSE = 2e-3                # V at the DRAM source, about 1 mV at the pad


def start_deck(params, pd_code, vref_code, source_v, vref_start, raw_file=START_RAW):
    """The ramp network at rest, clocks low and the DRAM at source_v, settled from 0 V.

    Only the last START_KEPT is stored, in raw_file, and its last point gives the ramp runs
    the node voltages that hold their operating point.
    """
    lines = _head("samplers on the lane pad network, start point")
    lines += network(params, pd_code, vref_code, f"{source_v:.6g}", "0", ramped=True)
    lines += ["", "* VREF decoupling at its DC level",
              f".ic v(xvref.vref_hold)={vref_start:.6g} v(vref)={vref_start:.6g}",
              "", f".tran {START_KEPT / 4:g}p {START_WINDOW:g}p {START_WINDOW - START_KEPT:g}p uic",
              ".control", "run", "set filetype=ascii", f"write {raw_file}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def start_values(text):
    """Last value of every node voltage in an ascii raw file."""
    names, values, section = [], [], None
    for line in text.splitlines():
        if line.startswith("Variables:"):
            section = "variables"
            continue
        if line.startswith("Values:"):
            section = "values"
            continue
        if section == "variables" and line.strip():
            names.append(line.split()[1])
        elif section == "values" and line.strip():
            words = line.split()
            if len(words) == 2 and words[0].isdigit():
                values = [words[1]]
            else:
                values.append(words[0])
    if not names or len(values) != len(names):
        raise measure.MeasureError(f"raw file holds {len(names)} names and {len(values)} values "
                                   "at its last point")
    found = {}
    for name, value in zip(names, values):
        node = re.fullmatch(r"v\(([\w.]+)\)", name, re.IGNORECASE)
        if node:
            found[node.group(1).lower()] = float(value)
    if len(found) < 50 or not all(np.isfinite(list(found.values()))):
        raise measure.MeasureError(f"only {len(found)} finite node voltages in the raw file")
    return found


def ic_text(values, keep_retimer):
    """.ic lines that hold every node but the channel's and the pads' through the operating point.

    The channel and the pads are left free, so that the operating point gives them and the
    channel's inductors their exact DC state, which the 40 ns start run only nears.
    """
    lines = [f".ic v({name})={value:.6g}" for name, value in sorted(values.items())
             if (keep_retimer or not RETIMER_NODE.search(name)) and not FREE_NODE.search(name)]
    return "\n".join(lines) + "\n"


FREE_NODE = re.compile(r"^(xchannel\.|dq_pad$|dram_pad$|ag[12]_[cd]$)", re.IGNORECASE)


RETIMER_NODE = re.compile(r"^(xret\.|q_[eo]_ret|rdata|rclk|rd_en|rd_src|wr)", re.IGNORECASE)


def transient_deck(params, pd_code, vref_code, timing, pad_per_source, seed=None,
                   retimer_load_ff=None, saves=None, ic_file=None, data_file="samples.dat"):
    """One ramp run, its operating point held by ic_file from a settled start point."""
    vdd = params["vdd"]
    clock = stimulus.clock_pwl(CLOCK_FIRST_RISE, STROBE_PERIOD_PS, SOURCE_EDGE_PS, 0.0, vdd,
                               timing.stop)
    title = "samplers on the lane pad network" + (f", seed {seed}" if seed else ", nominal")
    lines = _head(title, seed)
    lines += network(params, pd_code, vref_code, stimulus.wrap(
        dram_pwl(timing, pad_per_source, params["vddq"])), stimulus.wrap(clock),
        mismatch=1 if seed else 0, retimer_load_ff=retimer_load_ff)
    if ic_file is not None:
        lines += ["", f".include {ic_file}"]
    step = MAX_STEP if seed is None else SEED_MAX_STEP
    lines += ["", f".tran {step:g}p {timing.stop:.0f}p 0 {step:g}p", ".control",
              "save " + " ".join(saves), "run",
              "set wr_vecnames", "set wr_singlescale", f"wrdata {data_file} " + " ".join(saves)]
    if seed:
        # show that every device draws its own threshold shift
        lines.append("print " + " ".join(f"@n.xsample_{side}.{device}[delvtrand]"
                                         for side in "eo" for device in MISMATCH_PROBES))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


MISMATCH_PROBES = ("nin", "nref", "nlpi", "nlpr")
NOMINAL_VECTORS = ["v(dq_pad)", "v(vref)", "v(outp)", "v(outn)", "v(clk_e)", "v(clk_o)", "v(q_e)", "v(q_o)",
                   "i(vsense_e)", "i(vsense_o)"]
SEED_VECTORS = ["v(dq_pad)", "v(vref)", "v(clk_e)", "v(clk_o)", "v(q_e)", "v(q_o)"]
PROBE = re.compile(r"^\s*@n\.xsample_([eo])\.(\w+)\[delvtrand\]\s*=\s*(\S+)", re.MULTILINE)


# Reading the runs

def clock_crossings(waves, name, vdd, after=0.0):
    return measure.rising_edges(waves["time"], waves[name], vdd / 2, after=after)


def ramp_thresholds_one(waves, timing, vdd, aperture_ps, side):
    """Pad level at which one sampler turns from 0 to 1 on the ramp."""
    time = waves["time"]
    crossings = clock_crossings(waves, f"v(clk_{side})", vdd)
    # skip half a period at each end, where the pad may still be flat
    margin = STROBE_PERIOD_PS / 2
    window = ((crossings > (timing.ramp_start + margin) * 1e-12)
              & (crossings < (timing.ramp_end - margin) * 1e-12))
    instants = crossings[window]
    if instants.size < 4:
        raise measure.MeasureError(f"only {instants.size} clk_{side} edges on the ramp")
    decisions = decisions_at(time, waves[f"v(q_{side})"], instants, vdd)
    levels = measure.sample(time, waves["v(dq_pad)"], instants + aperture_ps[side] * 1e-12)

    # fit the pad line so that kick residue on single samples does not count
    fit = np.polyfit(instants, levels, 1)
    if fit[0] <= 0:
        raise measure.MeasureError("the pad did not ramp up")
    return threshold_from_ramp(np.polyval(fit, instants), decisions)


def ramp_vref(waves, timing):
    """Mean VREF over the ramp, kickback included."""
    time = np.asarray(waves["time"]) * 1e12
    inside = (time > timing.ramp_start) & (time < timing.ramp_end)
    if np.count_nonzero(inside) < 10:
        raise measure.MeasureError("too few points on the ramp to average VREF")
    span = timing.ramp_end - timing.ramp_start
    grid = timing.ramp_start + (np.arange(2000) + 0.5) * span / 2000
    return float(np.mean(np.interp(grid, time, waves["v(vref)"])))


def ramp_thresholds(waves, timing, vdd, aperture_ps):
    return {side: ramp_thresholds_one(waves, timing, vdd, aperture_ps, side) for side in "eo"}


def output_levels(waves, timing, levels):
    """Equaliser output at each sampler's pad threshold, from a line fitted over the ramp."""
    time = np.asarray(waves["time"]) * 1e12
    inside = (time > timing.ramp_start) & (time < timing.ramp_end)
    if np.count_nonzero(inside) < 10:
        raise measure.MeasureError("too few points on the ramp to fit the equaliser output")
    pad = np.asarray(waves["v(dq_pad)"])[inside]
    output = (np.asarray(waves["v(outp)"]) - np.asarray(waves["v(outn)"]))[inside]
    slope, offset = np.polyfit(pad, output, 1)
    if slope <= 0:
        raise measure.MeasureError(f"the equaliser output falls with the pad ({slope:.3g} V/V on the ramp)")
    return {side: float(offset + slope * level) for side, level in levels.items()}


def at_output(waves):
    """The waves with the equaliser's differential output in place of the pad."""
    moved = dict(waves)
    moved["v(dq_pad)"] = np.asarray(waves["v(outp)"]) - np.asarray(waves["v(outn)"])
    return moved


def vernier_apertures(waves, timing, vdd, levels):
    """Delay of the flip after each clock crossing: even on rising, odd on falling edges."""
    time = waves["time"]
    found = {}
    for side, rising in (("e", True), ("o", False)):
        crossings = clock_crossings(waves, f"v(clk_{side})", vdd)
        window = ((crossings > (timing.vernier_start + CHANNEL_DELAY_GUESS / 2) * 1e-12)
                  & (crossings < (timing.vernier_end + CHANNEL_DELAY_GUESS) * 1e-12))
        instants = crossings[window]
        if instants.size < 4:
            raise measure.MeasureError(f"only {instants.size} clk_{side} edges in the vernier")
        after = timing.vernier_start * 1e-12
        if rising:
            edges = measure.rising_edges(time, waves["v(dq_pad)"], levels[side], after=after)
        else:
            edges = falling_edges(time, waves["v(dq_pad)"], levels[side], after=after)
        delays = nearest_crossings(edges, instants) * 1e12
        decisions = decisions_at(time, waves[f"v(q_{side})"], instants, vdd)
        found[side] = flip_delay(delays, decisions, rising)
    return found


def clk_to_q(waves, vdd):
    """Longest clock crossing to q crossing over the run, both samplers."""
    time = waves["time"]
    worst = 0.0
    for side in "eo":
        crossings = clock_crossings(waves, f"v(clk_{side})", vdd)
        q = waves[f"v(q_{side})"]
        changes = np.sort(np.concatenate([measure.rising_edges(time, q, vdd / 2),
                                          falling_edges(time, q, vdd / 2)]))
        for change in changes:
            before = crossings[crossings < change]
            if before.size:
                worst = max(worst, change - before[-1])
    if worst <= 0:
        raise measure.MeasureError("no q transitions to time")
    return worst * 1e12


def retimer_load(waves, vdd):
    """Input load of the retimer from the charge of a q rise against a quiet cycle.

    The retimer's clocks push charge into q every cycle, so the window with a rise is
    taken against the window two cycles earlier, which has the same divider phase.
    """
    time = waves["time"]
    loads = []
    for side in "eo":
        crossings = clock_crossings(waves, f"v(clk_{side})", vdd)
        rises = measure.rising_edges(time, waves[f"v(q_{side})"], vdd / 2)
        current = waves[f"i(vsense_{side})"]
        for rise in rises[:1]:
            start = crossings[crossings < rise]
            if start.size < 3:
                continue
            begin = start[-1]
            span = STROBE_PERIOD_PS * 1e-12
            charge = _integral(time, current, begin, begin + span)
            quiet = _integral(time, current, begin - 2 * span, begin - span)
            loads.append((charge - quiet) / vdd * 1e15)
    if not loads:
        raise measure.MeasureError("no q rise to measure the retimer load on")
    return float(np.mean(loads))


def _integral(time, values, begin, end):
    grid = np.linspace(begin, end, 501)
    return float(np.trapezoid(np.interp(grid, time, values), grid))


def parse_probes(log):
    probes = {(side, name): float(value) for side, name, value in PROBE.findall(log)}
    if len(probes) != 2 * len(MISMATCH_PROBES):
        raise measure.MeasureError(f"{len(probes)} of {2 * len(MISMATCH_PROBES)} device "
                                   "threshold shifts printed")
    values = np.array(list(probes.values()))
    if np.any(values == 0) or np.unique(values).size != values.size:
        raise measure.MeasureError("sampler devices do not each draw their own threshold shift")
    return probes


# Running

class Bench:
    """Files and runs of one corner in one folder."""

    def __init__(self, header, cells, folder, pd_code, log=print):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.params = common.header_params(header)
        self.pd_code = pd_code
        self.log = log
        self.cpu = 0.0
        self.starts = []
        self.cpu_lock = threading.Lock()
        self.start_lock = threading.Lock()

        # drop the header's seed so that each mismatch run sets its own
        header = re.sub(r"^\s*\.options?\s+seed\s*=\s*\S+\s*$", "", header,
                        flags=re.MULTILINE | re.IGNORECASE)
        if not re.search(r"^\s*\.param\s+wire_scale\s*=", header, re.MULTILINE | re.IGNORECASE):
            header += "\n.param wire_scale=1\n"
        for name in ("sampler", "sampler_clock_load", "vref_dac", "dqs_buf", "retimer"):
            if not re.search(rf"^\s*\.subckt\s+{name}\b", cells, re.MULTILINE | re.IGNORECASE):
                raise ValueError(f"the cells hold no {name}")
        parents = "".join((spice.CIRCUITS / f"{name}.sp").read_text() + "\n" for name in PARENTS
                          if not re.search(rf"^\s*\.subckt\s+{name}\b", cells,
                                           re.MULTILINE | re.IGNORECASE))

        # run the driver's six legs of each bank as one multiplied instance, which carries
        # the same currents and charges, and the clock loads of each phase as one with copies
        netlist, merged = impedance.merged_legs(cells + "\n" + parents)
        self.log(f"sampler: {merged} driver legs and {2 * (CLOCK_LOADS - 1)} clock loads "
                 "merged into multiplied instances")
        (self.folder / "header.spice").write_text(header)
        (self.folder / "cells.spice").write_text(netlist)
        (self.folder / "channel.spice").write_text(channel.netlist())

    def run(self, deck, name, nice=0):
        result = spice.run(deck, self.folder, name=name, repeat_steps=spice.finer_steps(deck), log=self.log,
                           nice=nice)
        with self.cpu_lock:
            self.cpu += result.cpu_s
        self.log(f"sampler: {name} took {result.cpu_s:.1f} CPU s")
        return result.log

    def vref_table(self):
        self.log("sampler: VREF taps and pad level")
        self.run(dc_deck(self.params, self.pd_code), "vref_dc")
        waves = measure.read_wrdata(self.folder / "vref_dc.dat", DC_VECTORS)
        tap_v, points, pad_half = dc_levels(waves)
        pad_high = float(np.mean([points[code][2] for code in DC_CODES]))
        return vref_levels(tap_v, points), pad_high, pad_half

    def start_point(self, vref_code, source_v, vref_start):
        """Settle the network from rest at one DRAM level; ic texts for the ramp runs to start from.

        A level already settled is used again, and one within START_REUSE of it too. Seeds
        on other threads wait while a level is settled, so that each level runs once.
        """
        with self.start_lock:
            for (level, texts) in self.starts:
                if abs(level - source_v) <= START_REUSE:
                    return texts
            name = f"start{len(self.starts)}"
            raw_file = f"{name}.raw"
            (self.folder / raw_file).unlink(missing_ok=True)
            self.run(start_deck(self.params, self.pd_code, vref_code, source_v, vref_start, raw_file), name)
            path = self.folder / raw_file
            if not path.is_file():
                raise measure.MeasureError(f"no start point written to {path}")
            values = start_values(path.read_text())
            self.log(f"sampler: {name} pad {1e3 * values['dq_pad']:.2f} mV, "
                     f"VREF {1e3 * values['vref']:.2f} mV")
            texts = {kind: ic_text(values, keep_retimer=keep) for keep, kind in ((True, "nominal"), (False, "seed"))}
            self.starts.append((source_v, texts))
            return texts

    def transient(self, name, vref_code, timing, pad_per_source, vref_start, seed=None,
                  retimer_load_ff=None):
        """One ramp run with its own deck, ic file and data file, all named after the run."""
        vectors = NOMINAL_VECTORS if retimer_load_ff is None else SEED_VECTORS
        texts = self.start_point(vref_code, timing.ramp_low / pad_per_source, vref_start)
        ic_file, data_file = f"{name}_ic.spice", f"{name}.dat"
        (self.folder / ic_file).write_text(texts["nominal" if retimer_load_ff is None else "seed"])
        deck = transient_deck(self.params, self.pd_code, vref_code, timing, pad_per_source, seed,
                              retimer_load_ff, vectors, ic_file, data_file)
        (self.folder / data_file).unlink(missing_ok=True)
        log = self.run(deck, name, nice=0 if seed is None else spice.DRAW_NICE)
        waves = measure.read_wrdata(self.folder / data_file, vectors)
        return waves, log


def seed_offsets(bench, seeds, code, centre, pad_per_source, vref_start, aperture, load_ff,
                 workers=SEED_WORKERS):
    """Offsets of both samplers at every seed in mV, in the order of seeds.

    The seeds run side by side on `workers` threads. Each seed's ramp is centred on the
    nominal thresholds and is moved by half its span each way until both samplers switch
    on it. The start point of the first ramp is settled before the seeds fan out.
    """
    seeds = list(seeds)
    vdd = bench.params["vdd"]
    if seeds:
        bench.start_point(code, plan(centre, SEED_RAMP_MV, vernier=False).ramp_low / pad_per_source,
                          vref_start)

    def one(seed):
        found = {}
        shift = 0.0
        for attempt in range(RAMP_RETRIES + 1):
            timing = plan(centre + shift, SEED_RAMP_MV, vernier=False)
            name = f"seed{seed}" + (f"_shift{attempt}" if attempt else "")
            waves, seed_log = bench.transient(name, code, timing, pad_per_source, vref_start,
                                              seed, load_ff)
            parse_probes(seed_log)
            try:
                for side in "eo":
                    if side not in found:
                        found[side] = ramp_thresholds_one(waves, timing, vdd, aperture, side)
                break
            except OutOfRange as miss:
                if attempt == RAMP_RETRIES:
                    raise
                # move by half the span, so that the ramps overlap
                shift += miss.direction * SEED_RAMP_MV * 1e-3
        offsets = {side: float(1e3 * (found[side] - ramp_vref(waves, timing))) for side in "eo"}
        bench.log(f"sampler: seed {seed} offset e {offsets['e']:+.2f} mV, o {offsets['o']:+.2f} mV")
        return offsets

    with ThreadPoolExecutor(max(1, workers)) as pool:
        jobs = [pool.submit(one, seed) for seed in seeds]
        try:
            results = [job.result() for job in jobs]
        except BaseException:
            for job in jobs:
                job.cancel()
            raise
    return {side: [result[side] for result in results] for side in "eo"}


def characterise(header_text, cells_text, folder, pd_code, log=print, seeds=SEEDS):
    """Sampler offsets over the seeds, aperture and VREF levels at the corner of the header.

    A free operating point of the network fails at ff. The VREF levels come from a run
    from rest, and each ramp run holds every node but the channel and pads at the state of
    a second run from rest, which settles the network at the ramp's first level, while its
    operating point is found. The nominal run holds the retimer itself and measures its
    input load, and each mismatch run puts that load on q_e and q_o in its place.

    Every seed is its own run with its own .option seed, on its own copy of the pad network
    and VREF DAC, so seeds 1 to 16 draw the same values as in every earlier run. With no
    seeds only the nominal devices run, the offset lists stay empty and the figures of the
    draws are 0.
    """
    bench = Bench(header_text, cells_text, folder, pd_code, log)
    vdd = bench.params["vdd"]

    # VREF table, and the code nearest the middle of the pad swing
    vref_v, pad_high, pad_half = bench.vref_table()
    step_max, rising = vref_steps(vref_v)
    if not rising:
        raise measure.MeasureError("VREF does not rise with every code")
    # the termination is not quite linear, so the ramp takes its gain at half swing
    pad_per_source = pad_half / (bench.params["vddq"] / 2)
    code = int(np.argmin(np.abs(vref_v - pad_high / 2)))
    log(f"sampler: pad high {pad_high * 1e3:.1f} mV, VREF code {code} "
        f"({vref_v[code] * 1e3:.1f} mV), largest step {step_max * 1e3:.3f} mV")

    # nominal devices: systematic offset, aperture, clock to q and the retimer load
    log("sampler: nominal devices, ramp and vernier")
    vernier_first = VERNIER_FIRST
    for attempt in range(VERNIER_RETRIES + 1):
        timing = plan(vref_v[code], NOMINAL_RAMP_MV, vernier=True, vernier_first=vernier_first)
        name = "nominal" + (f"_shift{attempt}" if attempt else "")
        waves, _ = bench.transient(name, code, timing, pad_per_source, vref_v[code])
        vref_op = ramp_vref(waves, timing)
        guess = {"e": 0.0, "o": 0.0}
        first = ramp_thresholds(waves, timing, vdd, guess)
        levels = {side: first[side] for side in "eo"}
        try:
            aperture = vernier_apertures(waves, timing, vdd, levels)
            break
        except OutOfRange as miss:
            if attempt == VERNIER_RETRIES:
                raise
            # the sweeps overlap by four cycles
            vernier_first += miss.direction * (VERNIER_CYCLES - 4) * VERNIER_SLIP
            log(f"sampler: no flip in the vernier, repeated from {vernier_first:+.1f} ps")
    systematic = ramp_thresholds(waves, timing, vdd, aperture)

    # the model's pulses are taken at the equaliser's output, so its aperture is too
    aperture_out = vernier_apertures(at_output(waves), timing, vdd, output_levels(waves, timing, systematic))
    ctle_delay = float(np.mean([aperture_out[side] - aperture[side] for side in "eo"]))
    clk_q = clk_to_q(waves, vdd)
    load_ff = retimer_load(waves, vdd)
    log(f"sampler: systematic offset e {1e3 * (systematic['e'] - vref_op):+.2f} mV, "
        f"o {1e3 * (systematic['o'] - vref_op):+.2f} mV, aperture at the equaliser output rise "
        f"{aperture_out['e']:.1f} ps, fall {aperture_out['o']:.1f} ps (at the pad {aperture['e']:.1f} and "
        f"{aperture['o']:.1f} ps, so the equaliser delays by {ctle_delay:.1f} ps), clk to q {clk_q:.1f} ps, "
        f"retimer load {load_ff:.2f} fF")

    # each seed, its ramp centred on the nominal thresholds
    centre = 0.5 * (systematic["e"] + systematic["o"])
    seeds = list(seeds)
    offsets = seed_offsets(bench, seeds, code, centre, pad_per_source, vref_v[code], aperture, load_ff)

    # with no seeds the draws' figures are 0 and the lists stay empty
    drawn = bool(seeds)
    apertures = [aperture_out["e"], aperture_out["o"]]
    tables = SamplerTables(
        offset_e_mv=offsets["e"], offset_o_mv=offsets["o"],
        offset_diff_3sigma_mv=diff_3sigma(offsets["e"], offsets["o"]) if drawn else 0.0,
        aperture_ps=float(np.mean(apertures)), noise_mv_rms=NOISE_BUDGET_MV,
        vref_v=[float(v) for v in vref_v], vref_step_mv_max=step_max * 1e3,
        offset_sigma_mv=pooled_sigma(offsets["e"], offsets["o"]) if drawn else 0.0,
        offset_mean_e_mv=float(np.mean(offsets["e"])) if drawn else 0.0,
        offset_mean_o_mv=float(np.mean(offsets["o"])) if drawn else 0.0,
        systematic_e_mv=float(1e3 * (systematic["e"] - vref_op)),
        systematic_o_mv=float(1e3 * (systematic["o"] - vref_op)),
        aperture_rise_ps=float(aperture_out["e"]), aperture_fall_ps=float(aperture_out["o"]),
        ctle_delay_ps=ctle_delay,
        clk_to_q_ps=float(clk_q),
        retimer_load_ff=load_ff, vref_code=code, pad_high_v=pad_high, seeds=seeds, cpu_s=bench.cpu)
    log(f"sampler: offset sigma {tables.offset_sigma_mv:.2f} mV, 3 sigma of e - o "
        f"{tables.offset_diff_3sigma_mv:.2f} mV over {len(seeds)} seeds, {bench.cpu:.0f} CPU s")
    return tables
