"""Strobe path characterisation"""

import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import channel, spice, stimulus
from .measure import MeasureError, read_wrdata
from .model import PART_SIGMA, StrobeTables, part_sigma_bound

UI_PS = 125.0
PERIOD_PS = 250.0
CODES = 256
FINE_CODES = 16
TRIM_LIMIT = 31
TRIM_CODES = tuple(range(-TRIM_LIMIT, TRIM_LIMIT + 1))
SEEDS = tuple(range(1, 17))
PART_WORKERS = 4

# codes of a sparse run: both ends of every coarse tap, and every fourth trim code with both ends
SPARSE_CODES = tuple(code for tap in range(CODES // 16) for code in (16 * tap, 16 * tap + 15))
SPARSE_TRIMS = tuple(sorted(set(range(-TRIM_LIMIT, TRIM_LIMIT + 1, 4)) | {0, TRIM_LIMIT}))
PART_TAPS = (0, 64, 128, 192, 255)
# The nominal path's duty error is worst at the first codes of the top coarse tap (240, 241 and
# 242 at tt, ss and ff in every sweep recorded), so the trim sweep and the top part code are
# set there beforehand, and both run beside the delay sweep instead of after it.
DUTY_CODE = 240
# transients side by side of the nominal delay sweep, and of the trim sweep: each starts from
# idle and settles at its first code, so fewer parts cost less CPU time and more wall time; at
# tt the delay sweep took 493 CPU s in two parts (256 s of wall time) against 548 s in four
# (151 s), with every delay within 0.17 ps, and the trim sweep in one transient runs beside
# the two parts in about the same wall time
SWEEP_CHUNKS = 2
TRIM_CHUNKS = 1

# time step limits, ps
STEP_PS = 3.0
PROBE_STEP_PS = 5.0
# finer limits for a run that fails, tried in turn (a solver failure, such as a time step
# too small, can come on one host's arithmetic and not on another's)
REPEAT_STEPS_PS = (3.0, 2.0, 1.0)


def repeat_steps(max_step):
    """The two next finer step limits for the repeats of a run at max_step."""
    return tuple(step for step in REPEAT_STEPS_PS if step < max_step)[:2]

# bench
DRAM_OHM = 40
DRAM_EDGE_PS = stimulus.edge_full_ps(25.0)
LOGIC_OHM = 50
LOGIC_EDGE_PS = stimulus.edge_full_ps(20.0)
PAD_FF = 200
WIRE_FF_PER_UM = 0.20
PAD_WIRE_UM = 25
SPINE_UM = 120
SAMPLERS_PER_CLOCK = 8
LOAD_CELL = "sampler_clock_load"
TERMINATION_CELL = "odt"

# timeline, ps
SUPPLY_RAMP_PS = 50.0
PREAMBLE_START_PS = 400.0
STATIC_PREAMBLE_PS = 1000.0
SHORT_PREAMBLE_PS = 500.0
FIRST_LAUNCH_PS = 700.0
IDLE_GAP_PS = 500.0
SETTLE_PERIODS = 8
PRIME_PERIODS = 3
COARSE_PERIODS = 3
DRIFT_PERIODS = 12
SETTLED_PERIODS = 4
SEED_PERIODS = 4
PART_PERIODS = 2
TRIM_PRIME_PERIODS = 3
TRIM_PERIODS = 2
TRIM_SETTLE_PERIODS = 8

# select timing, ps
SELECT_DELAY_PS = 42.0
SELECT_SPREAD_PS = 25.0
FINE_GUARD_PS = 8.0
COARSE_GUARD_PS = 200.0
DELAY_LIMIT_PS = 1100.0
CHANNEL_LAG_PS = channel.LENGTH_MM * channel.DELAY_PS_PER_MM

# strobe path instances and their cells
BLOCKS = {"rx": "dqs_rx", "coarse": "dly_coarse", "fine": "dly_fine", "dcc": "dcc", "buf": "dqs_buf"}

# draws of the mismatch runs that may print alike
PRINTED_TIES = 2

# saved vectors
PADS = ("v(rdqs_t_pad)", "v(rdqs_c_pad)")
CLOCKS = ("v(co)", "v(fi)", "v(clk_e)", "v(clk_o)")
FINE_SELECTS = tuple(f"v(xfine.{name}{bit})" for name in ("s", "fselb") for bit in range(4))
COARSE_SELECTS = tuple(f"v(xcoarse.{name}{bit})" for name in ("s", "a", "b") for bit in range(4))
TRIM_SELECTS = {bank: tuple(f"v(xdcc.{bank}{bit})" for bit in range(5)) for bank in ("neg", "pos")}
TRIM_NAMES = ("dsgn",) + tuple(f"dm{bit}" for bit in range(5))


class StrobeError(RuntimeError):
    pass


@dataclass
class Edge:
    """Crossings of one strobe period, in ps, at one delay code."""

    code: int
    launch: float          # bench DRAM rising edge, mid-swing at the source
    pad_rise: float
    pad_fall: float
    co_rise: float
    co_fall: float
    fi_rise: float
    fi_fall: float
    e_rise: float
    e_fall: float
    o_rise: float

    @property
    def delay_ps(self):
        return self.e_rise - self.pad_rise

    @property
    def duty_ps(self):
        return self.e_fall - self.e_rise - PERIOD_PS / 2

    @property
    def odd_ps(self):
        return self.o_rise - self.e_rise - PERIOD_PS / 2

    @property
    def pad_duty_ps(self):
        return self.pad_fall - self.pad_rise - PERIOD_PS / 2

    @property
    def launch_delay_ps(self):
        return self.e_rise - self.launch


@dataclass
class Sweep:
    edges: dict                      # code -> Edge
    drift_edges: list                # last code, periods after a static preamble
    settle_edges: list = field(default_factory=list)   # first code, periods from idle
    cpu_s: float = 0.0

    def drift_ps(self):
        """Launch-to-clk_e delay of each period after the preamble less the settled one."""
        if not self.drift_edges:
            raise StrobeError("the sweep ran no periods after a static preamble")
        settled = self.edges[self.drift_edges[0].code].launch_delay_ps
        return [edge.launch_delay_ps - settled for edge in self.drift_edges]

    def table(self, name, sparse=False):
        if sparse:
            return filled({code: getattr(edge, name) for code, edge in self.edges.items()}, list(range(CODES)))
        missing = [code for code in range(CODES) if code not in self.edges]
        if missing:
            raise StrobeError(f"codes {missing[:8]} were not measured")
        return [getattr(self.edges[code], name) for code in range(CODES)]


@dataclass
class Estimate:
    """Rough path timing that places the select changes of a sweep."""

    pad_lag: float       # launch to pad crossing
    delay: tuple         # d(0), d(255)
    fine: tuple          # co to fi at fine code 0 and 15
    buffer: float        # fi to clk_e

    def delay_at(self, code):
        return self.delay[0] + (self.delay[1] - self.delay[0]) * code / (CODES - 1)

    def fine_at(self, code):
        return self.fine[0] + (self.fine[1] - self.fine[0]) * (code % FINE_CODES) / (FINE_CODES - 1)


# Corner header

def header_values(header):
    """vdd and vddq of a corner header."""
    values = {}
    for match in re.finditer(r"(?im)^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", header):
        values[match.group(1).lower()] = float(match.group(2))
    for name in ("vdd", "vddq"):
        if name not in values:
            raise StrobeError(f"corner header sets no {name}")
    return values


def prepare(header, cells, folder, wire_scale=1.0):
    """Write the header, cells and channel of a run folder."""
    if not re.search(r"(?im)^\.subckt\s+dqs_rx\b", cells):
        raise StrobeError("the cells hold no dqs_rx")
    for name in ("odt",):
        if not re.search(rf"(?im)^\.subckt\s+{name}\b", cells):
            cells += "\n" + (spice.CIRCUITS / f"{name}.sp").read_text()
    if not re.search(r"(?im)^\s*\.param\s+wire_scale\s*=", header):
        header += f".param wire_scale={wire_scale:g}\n"
    cells += "\n" + merged_cells(cells)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)
    (folder / "channel.spice").write_text(channel.netlist())
    return header_values(header), folder


# Merged instances

def subckt_lines(cells, name):
    """Ports and element lines of a top-level subcircuit, comments and continuations folded."""
    folded = []
    for line in cells.splitlines():
        if line.startswith("+") and folded:
            folded[-1] += " " + line[1:]
        else:
            folded.append(line)
    ports, body, depth = None, [], 0
    for line in folded:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None:
                raise StrobeError(f"{name} holds a subcircuit of its own, which cannot be merged")
            if depth == 0 and words[1].lower() == name:
                ports = words[2:]
                continue
            depth += 1
        elif keyword == ".ends":
            if ports is not None:
                return ports, body
            depth -= 1
        elif ports is not None:
            body.append(words)
    raise StrobeError(f"the cells hold no {name}")


def multiplied_subckt(cells, name, factor, made=None):
    """Subcircuit text of `factor` copies of `name` in parallel, every element given m.

    ngspice passes an m on an X line to its own resistors and capacitors but not to the
    OSDI transistors inside, so each element line carries the factor itself.
    """
    made = {} if made is None else made
    copy = f"{name}_x{factor}"
    if copy in made:
        return copy
    ports, body = subckt_lines(cells, name.lower())
    lines = [f".subckt {copy} " + " ".join(ports)]
    for words in body:
        kind = words[0][0].lower()
        if any(word.lower().startswith("m=") for word in words):
            raise StrobeError(f"{name}: {words[0]} already has a multiplier")
        if kind in "nrc":
            lines.append(" ".join(words) + f" m={factor}")
        elif kind == "x":
            nodes = [word for word in words if "=" not in word]
            inner = multiplied_subckt(cells, nodes[-1], factor, made)
            lines.append(" ".join(nodes[:-1] + [inner] + [word for word in words if "=" in word]))
        else:
            raise StrobeError(f"{name}: {words[0]} cannot be multiplied")
    lines.append(f".ends {copy}")
    made[copy] = "\n".join(lines)
    return copy


def merged_subckt(cells, name, made=None):
    """Subcircuit text of `name` with identical parallel instances as one multiplied instance."""
    made = {} if made is None else made
    copy = f"{name}_merged"
    ports, body = subckt_lines(cells, name.lower())
    groups = {}
    for words in body:
        key = tuple(words[1:]) if words[0][0].lower() == "x" else (words[0],)
        groups.setdefault(key, []).append(words)
    lines = [f".subckt {copy} " + " ".join(ports)]
    for key, group in groups.items():
        words = group[0]
        if len(group) == 1:
            lines.append(" ".join(words))
            continue
        nodes = [word for word in words if "=" not in word]
        inner = multiplied_subckt(cells, nodes[-1], len(group), made)
        lines.append(" ".join(nodes[:-1] + [inner] + [word for word in words if "=" in word]))
    lines.append(f".ends {copy}")
    made[copy] = "\n".join(lines)
    return copy


def merged_cells(cells):
    """The terminations with merged legs; the clock loads take their own copies parameter."""
    made = {}
    merged_subckt(cells, TERMINATION_CELL, made)
    return "\n".join(made.values()) + "\n"


# Stimulus

def code_bits(code):
    if not 0 <= code < CODES:
        raise ValueError(f"delay code {code} is outside 0 to {CODES - 1}")
    coarse, fine = divmod(code, FINE_CODES)
    return [(coarse >> bit) & 1 for bit in range(4)], [(fine >> bit) & 1 for bit in range(4)]


@dataclass
class Group:
    """Strobe periods from the bench DRAM, with the pair's state before and after them."""

    launches: list            # mid-swing times of the true strobe's rising edges at the source
    preamble: float = None    # start of the static preamble, or None to start from idle
    idle_after: float = None  # return to idle (both low) at this time, or stay static


def strobe_source(groups, stop, complement, high):
    """Bench DRAM strobe: idle low, optional static preamble, then one period a launch."""
    times, levels = [0.0], [0]
    for group in groups:
        if complement and group.preamble is not None:
            times.append(group.preamble)
            levels.append(1)
        for launch in group.launches:
            times += [launch - DRAM_EDGE_PS / 2, launch + UI_PS - DRAM_EDGE_PS / 2]
            levels += [int(not complement), int(complement)]
        if complement and group.idle_after is not None:
            times.append(group.idle_after)
            levels.append(0)
    return stimulus.pwl_levels(np.array(times), levels, DRAM_EDGE_PS, 0.0, high, stop)


def trim_bits(code):
    """dsgn and dm0 to dm4 of a trim code, sign and magnitude."""
    if not -TRIM_LIMIT <= code <= TRIM_LIMIT:
        raise ValueError(f"trim code {code} is outside -{TRIM_LIMIT} to {TRIM_LIMIT}")
    return [int(code < 0)] + [(abs(code) >> bit) & 1 for bit in range(5)]


def trim_source(trims, bit, stop, high):
    """PWL of dsgn (bit 0) or dm0 to dm4 (bits 1 to 5) for a list of (time, trim code) changes."""
    times = [time for time, _ in trims]
    levels = [trim_bits(code)[bit] for _, code in trims]
    return stimulus.pwl_levels(np.array(times), levels, LOGIC_EDGE_PS, 0.0, high, stop)


def select_source(changes, bit, stop, high):
    """PWL of one select bit for a list of (time, code) changes, the first at time 0."""
    times, levels = [], []
    for time, code in changes:
        coarse, fine = code_bits(code)
        times.append(time)
        levels.append((coarse + fine)[bit])
    return stimulus.pwl_levels(np.array(times), levels, LOGIC_EDGE_PS, 0.0, high, stop)


def enable_source(enables, stop, high):
    """PWL of rd_en from (time, level) pairs."""
    times = [0.0] + [time for time, _ in enables]
    levels = [0] + [level for _, level in enables]
    return stimulus.pwl_levels(np.array(times), levels, LOGIC_EDGE_PS, 0.0, high, stop)


# Netlist

def path_lines(values, pd_code, groups, enables, changes, stop, mismatch=0, symbolic=False,
               mismatch_blocks=BLOCKS, trims=((0.0, 0),), merged=False):
    """Bench DRAM, channel copies, terminated pads and the strobe path with its loads.

    With symbolic set, the levels are written as the header's vdd and vddq, so that the
    lines serve a plain deck at any corner. Mismatch is switched on in mismatch_blocks only,
    scaled by `mismatch`, or by mismatch[block] when it is a dict. trims lists (time, trim code) changes, the first at time 0. With
    merged set, the clock loads and the termination legs are the multiplied copies that
    prepare writes.
    """
    if not 0 <= pd_code < 128:
        raise ValueError(f"pd code {pd_code} is outside 0 to 127")
    unknown = set(mismatch_blocks) - set(BLOCKS)
    if unknown:
        raise ValueError(f"no strobe block named {sorted(unknown)}")
    factors = mismatch if isinstance(mismatch, dict) else dict.fromkeys(BLOCKS, mismatch)
    if set(factors) != set(BLOCKS):
        raise ValueError(f"offset scales for {sorted(factors)}, not for every block of {sorted(BLOCKS)}")
    drawn = {block: f"{factors[block]:g}" if block in mismatch_blocks else 0 for block in BLOCKS}
    termination = f"{TERMINATION_CELL}_merged" if merged else TERMINATION_CELL
    if symbolic:
        vdd, vddq = "{vdd}", "{vddq}"
        enable_pwl = symbolic_pwl(enable_source(enables, stop, 1.0), "vdd")
        select_pwls = [symbolic_pwl(select_source(changes, bit, stop, 1.0), "vdd") for bit in range(8)]
        dram_pwls = [symbolic_pwl(strobe_source(groups, stop, complement, 1.0), "vddq") for complement in (False, True)]
    else:
        vdd, vddq = values["vdd"], values["vddq"]
        enable_pwl = enable_source(enables, stop, vdd)
        select_pwls = [select_source(changes, bit, stop, vdd) for bit in range(8)]
        dram_pwls = [strobe_source(groups, stop, complement, vddq) for complement in (False, True)]
    names = [f"cs{bit}" for bit in range(4)] + [f"fs{bit}" for bit in range(4)]
    pd = " ".join(f"pd{bit}" for bit in range(7))
    lines = ["", "* supply, enables and codes",
             f"Vvdd vdd 0 pwl(0 0 {SUPPLY_RAMP_PS:g}p {vdd})", "Vvss vss 0 0",
             stimulus.wrap(f"Vrd_en rd_en_src 0 {enable_pwl}"),
             f"Rrd_en rd_en_src rd_en {LOGIC_OHM}",
             f"Vodt_en odt_en_src 0 {vdd}", f"Rodt_en odt_en_src odt_en {LOGIC_OHM}"]
    for bit in range(7):
        lines += [f"Vpd{bit} pd{bit}_src 0 {vdd if (pd_code >> bit) & 1 else 0}",
                  f"Rpd{bit} pd{bit}_src pd{bit} {LOGIC_OHM}"]
    for bit, name in enumerate(names):
        lines += [stimulus.wrap(f"V{name} {name}_src 0 {select_pwls[bit]}"),
                  f"R{name} {name}_src {name} {LOGIC_OHM}"]
    for bit, name in enumerate(TRIM_NAMES):
        levels = {trim_bits(code)[bit] for _, code in trims}
        if len(trims) == 1 or len(levels) == 1:
            level = levels.pop()
            source = f"V{name} {name}_src 0 {vdd if level else 0}"
        elif symbolic:
            source = stimulus.wrap(f"V{name} {name}_src 0 {symbolic_pwl(trim_source(trims, bit, stop, 1.0), 'vdd')}")
        else:
            source = stimulus.wrap(f"V{name} {name}_src 0 {trim_source(trims, bit, stop, values['vdd'])}")
        lines += [source, f"R{name} {name}_src {name} {LOGIC_OHM}"]

    lines += ["", "* bench DRAM strobe pair through the channel copies",
              stimulus.wrap(f"Vdram_t dram_t_src 0 {dram_pwls[0]}"),
              f"Rdram_t dram_t_src rdqs_t_dram {DRAM_OHM}",
              stimulus.wrap(f"Vdram_c dram_c_src 0 {dram_pwls[1]}"),
              f"Rdram_c dram_c_src rdqs_c_dram {DRAM_OHM}",
              "Xchannel_t rdqs_t_pad rdqs_t_dram channel_single",
              "Xchannel_c rdqs_c_pad rdqs_c_dram channel_single"]
    for node in ("rdqs_t_pad", "rdqs_c_pad", "rdqs_t_dram", "rdqs_c_dram"):
        lines.append(f"Cpad_{node} {node} 0 {PAD_FF}f")

    lines += ["", "* terminated pads",
              f"Cwire_t rdqs_t_pad 0 {{{WIRE_FF_PER_UM * PAD_WIRE_UM:g}f*cap_scale*wire_scale}}",
              f"Cwire_c rdqs_c_pad 0 {{{WIRE_FF_PER_UM * PAD_WIRE_UM:g}f*cap_scale*wire_scale}}",
              f"Xodt_t odt_en {pd} rdqs_t_pad vdd vss {termination}",
              f"Xodt_c odt_en {pd} rdqs_c_pad vdd vss {termination}"]

    lines += ["", "* strobe path",
              f"Xrx rdqs_t_pad rdqs_c_pad rd_en rx vdd vss dqs_rx mismatch={drawn['rx']}",
              f"Xcoarse rx cs0 cs1 cs2 cs3 co vdd vss dly_coarse mismatch={drawn['coarse']}",
              f"Xfine co fs0 fs1 fs2 fs3 fi vdd vss dly_fine mismatch={drawn['fine']}",
              f"Xdcc fi dsgn dm0 dm1 dm2 dm3 dm4 dcc_out vdd vss dcc mismatch={drawn['dcc']}",
              f"Xbuf dcc_out clk_e clk_o vdd vss dqs_buf mismatch={drawn['buf']}"]
    for node in ("rx", "co", "fi", "dcc_out"):
        lines.append(f"Cwire_{node} {node} vss {{0.15f*cap_scale*wire_scale}}")

    lines += ["", "* spine and the byte's sixteen sampler clock inputs"]
    for phase in ("e", "o"):
        lines.append(f"Cspine_{phase} clk_{phase} vss {{{WIRE_FF_PER_UM * SPINE_UM:g}f*cap_scale*wire_scale}}")
        if merged:
            lines.append(f"Xload_{phase} clk_{phase} vdd vss {LOAD_CELL} copies={SAMPLERS_PER_CLOCK}")
        else:
            lines += [f"Xload_{phase}{k} clk_{phase} vdd vss {LOAD_CELL}" for k in range(SAMPLERS_PER_CLOCK)]
    return lines


def deck_text(title, body, stop, max_step, vectors, data_file, header="header.spice", report_mismatch=False):
    lines = [title, f".include {header}", ".include cells.spice", ".include channel.spice"] + body
    lines += ["", f".tran {max_step:g}p {stop:.0f}p 0 {max_step:g}p uic", ".control", "run", "rusage all",
              "set wr_vecnames", "set wr_singlescale",
              stimulus.wrap(f"wrdata {data_file} " + " ".join(vectors))]
    if report_mismatch:
        lines.append("show all : delvtrand")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Schedules

@dataclass
class Slot:
    code: int
    launches: list       # launches held at this code; the last is measured
    switch: float        # time the selects start to move


def sweep_slots(codes, estimate, first_launch, settle_periods, coarse_periods=COARSE_PERIODS):
    """One strobe period a code where only the fine code steps up, coarse_periods elsewhere.

    A fine change is placed between the falling edge of the previous code leaving the fine
    line and the rising edge of the next code entering it, because either edge would
    otherwise see part of each code. A coarse change may glitch the tap tree, and the
    predecoded tap enables settle slowly at ss, so its code gets two spare periods and
    switches as soon as the previous code's last edge has passed. So does a fine change whose
    gap is too short for the select buffers.
    """
    slots = [Slot(codes[0], [first_launch + PERIOD_PS * k for k in range(settle_periods)], 0.0)]
    for code in codes[1:]:
        previous = slots[-1]
        last = previous.launches[-1]
        leaves = last + UI_PS + estimate.pad_lag + estimate.delay_at(previous.code) - estimate.buffer
        launch = last + PERIOD_PS
        enters = launch + estimate.pad_lag + estimate.delay_at(code) - estimate.buffer - estimate.fine_at(code)
        # the fine code alone steps up, by one code in a full sweep and from the first code of
        # a coarse tap to its last in a sparse one
        fine_only = code > previous.code and code // FINE_CODES == previous.code // FINE_CODES
        if fine_only and enters - leaves > 4 * FINE_GUARD_PS + SELECT_SPREAD_PS:
            switch = (leaves + enters) / 2 - SELECT_DELAY_PS
            slots.append(Slot(code, [launch], switch))
        else:
            slots.append(Slot(code, [last + PERIOD_PS * k for k in range(1, coarse_periods + 1)],
                              leaves + FINE_GUARD_PS))
    return slots


def slot_changes(slots, estimate=None):
    """Select changes of a sweep.

    With an estimate, the first code starts with every fine load switched in for a few
    periods. A load that has never been connected holds its power-up level, and its first
    connection would otherwise move the delay of the one period measured at that code.
    """
    changes = [(0.0 if index == 0 else slot.switch, slot.code) for index, slot in enumerate(slots)]
    first = slots[0]
    if estimate is not None and first.code % FINE_CODES != FINE_CODES - 1 and len(first.launches) > PRIME_PERIODS:
        last = first.launches[PRIME_PERIODS - 1]
        leaves = last + UI_PS + estimate.pad_lag + estimate.delay_at(first.code) - estimate.buffer
        changes = [(0.0, first.code | (FINE_CODES - 1)), (leaves + FINE_GUARD_PS, first.code)] + changes[1:]
    return changes


# Waveforms

def crossings(time, value, level, rising):
    """Times where value crosses level in one direction, linear between points."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(times, start, end, what):
    """First of times in [start, end), or an error naming what was looked for."""
    found = times[(times >= start) & (times < end)]
    if not len(found):
        raise StrobeError(f"no {what} between {start:.1f} and {end:.1f} ps")
    return float(found[0])


def read_waves(path, vectors):
    """wrdata vectors with the time in ps."""
    try:
        waves = read_wrdata(path, vectors)
    except MeasureError as error:
        raise StrobeError(str(error)) from None
    waves["time"] = waves["time"] * 1e12
    return waves


def edge_at(waves, half, code, launch, delay_guess):
    """Crossings of the period launched at `launch`, with clk_e found near its expected delay."""
    time = waves["time"]
    pad = waves["v(rdqs_t_pad)"] - waves["v(rdqs_c_pad)"]
    lag = CHANNEL_LAG_PS
    pad_rise = first_after(crossings(time, pad, 0.0, True), launch + lag - UI_PS, launch + lag + UI_PS,
                           "rising pad crossing")
    pad_fall = first_after(crossings(time, pad, 0.0, False), pad_rise, pad_rise + PERIOD_PS, "falling pad crossing")
    e_rise = first_after(crossings(time, waves["v(clk_e)"], half, True),
                         pad_rise + delay_guess - PERIOD_PS / 2, pad_rise + delay_guess + PERIOD_PS / 2, "clk_e rise")
    e_fall = first_after(crossings(time, waves["v(clk_e)"], half, False), e_rise, e_rise + PERIOD_PS, "clk_e fall")
    o_rise = first_after(crossings(time, waves["v(clk_o)"], half, True), e_rise, e_rise + PERIOD_PS, "clk_o rise")
    fi_rise = _before(crossings(time, waves["v(fi)"], half, True), e_rise, "fi rise")
    fi_fall = _before(crossings(time, waves["v(fi)"], half, False), e_fall, "fi fall")
    co_rise = _before(crossings(time, waves["v(co)"], half, True), fi_rise, "co rise")
    co_fall = _before(crossings(time, waves["v(co)"], half, False), fi_fall, "co fall")
    return Edge(code, launch, pad_rise, pad_fall, co_rise, co_fall, fi_rise, fi_fall, e_rise, e_fall, o_rise)


def _before(times, end, what):
    found = times[(times <= end) & (times > end - PERIOD_PS)]
    if not len(found):
        raise StrobeError(f"no {what} within a period before {end:.1f} ps")
    return float(found[-1])


def check_selects(waves, half, slots, edges):
    """Raise when a select moved while a measured edge was inside the part it controls."""
    time = waves["time"]
    fine_moves = np.sort(np.concatenate([crossings(time, waves[name], half, rising)
                                         for name in FINE_SELECTS if name in waves for rising in (True, False)]))
    coarse_moves = np.sort(np.concatenate([crossings(time, waves[name], half, rising)
                                           for name in COARSE_SELECTS if name in waves
                                           for rising in (True, False)]))
    for slot in slots:
        edge = edges[slot.code]
        for start, end in ((edge.co_rise, edge.fi_rise), (edge.co_fall, edge.fi_fall)):
            inside = fine_moves[(fine_moves > start - FINE_GUARD_PS) & (fine_moves < end + FINE_GUARD_PS)]
            if len(inside):
                raise StrobeError(f"code {slot.code}: a fine select moved at {inside[0]:.1f} ps, "
                                  f"inside the fine line from {start:.1f} to {end:.1f} ps")
        window = coarse_moves[(coarse_moves > edge.co_rise - COARSE_GUARD_PS) & (coarse_moves < edge.co_fall)]
        if len(window):
            raise StrobeError(f"code {slot.code}: a coarse select moved at {window[0]:.1f} ps, "
                              f"within {COARSE_GUARD_PS:g} ps of the measured edge at the tap tree")


def mismatch_values(log):
    """(device, delvtrand) of every transistor as `show all` prints it.

    ngspice cuts long device names to the column width, so two devices can print the same
    name and the pairs are kept as a list.
    """
    values, names = [], []
    for line in log.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            names = fields[1:]
        elif fields[0] == "delvtrand":
            for name, value in zip(names, fields[1:]):
                if name.startswith("n."):
                    try:
                        values.append((name, float(value)))
                    except ValueError as error:
                        raise StrobeError(f"{name}: delvtrand {value} is not a number") from error
    return values


def check_mismatch(values, expected, blocks=tuple(BLOCKS)):
    """Every transistor of the strobe path draws its own threshold offset.

    `show` prints six digits, so two independent draws out of several hundred can print
    alike. A draw shared by a subcircuit would repeat in every instance of it, so a few
    equal pairs pass and more do not.
    """
    pattern = re.compile(r"n\.x(" + "|".join(blocks) + r")\.")
    path = [value for name, value in values if pattern.match(name)]
    if len(path) != expected:
        raise StrobeError(f"{len(path)} strobe path transistors report delvtrand, expected {expected}")
    if any(value == 0.0 for value in path):
        raise StrobeError("a strobe path transistor has no threshold offset")
    if len(path) - len(set(path)) > PRINTED_TIES:
        raise StrobeError(f"{len(path) - len(set(path))} strobe path transistors share a threshold offset")
    return path


# Runs

def probe_plan(codes):
    """Groups, code changes and measured launches of a probe, with its stop time."""
    codes = list(codes)
    if not codes or len(set(codes)) != len(codes):
        raise ValueError("probe codes must be given once each")
    for code in codes:
        code_bits(code)
    segment = SHORT_PREAMBLE_PS + SETTLED_PERIODS * PERIOD_PS + CHANNEL_LAG_PS + DELAY_LIMIT_PS
    groups, changes, measured = [], [], []
    start = PREAMBLE_START_PS
    for index, code in enumerate(codes):
        changes.append((0.0 if index == 0 else start, code))
        first = start + SHORT_PREAMBLE_PS
        groups.append(Group([first + PERIOD_PS * k for k in range(SETTLED_PERIODS)], start if index == 0 else None))
        measured.append((code, start, groups[-1].launches[-1]))
        start += segment
    enables = [(PREAMBLE_START_PS + SHORT_PREAMBLE_PS / 2, 1)]

    # the last code still needs its clk_e edges after a slow corner's delay
    stop = groups[-1].launches[-1] + CHANNEL_LAG_PS + DELAY_LIMIT_PS
    return groups, changes, measured, enables, stop


def probe(header, cells, folder, pd_code, codes=(0, CODES - 1), max_step=STEP_PS, wire_scale=1.0, log=print):
    """Timing at a few codes, each a few periods after its own static preamble.

    The pair rests in the static state while the code changes, so that no edge is in the
    line and every tap sits at the same level.
    """
    groups, changes, measured, enables, stop = probe_plan(codes)
    values, folder = prepare(header, cells, folder, wire_scale)
    body = path_lines(values, pd_code, groups, enables, changes, stop, merged=True)
    vectors = list(PADS + CLOCKS)
    log(f"strobe: probe of codes {list(codes)}, {stop / 1000:.1f} ns")
    cpu = spice.run(deck_text("strobe path probe", body, stop, max_step, vectors, "probe.dat"), folder,
                    name="probe", repeat_steps=repeat_steps(max_step), log=log).cpu_s
    waves = read_waves(folder / "probe.dat", vectors)
    half = values["vdd"] / 2
    edges = {code: edge_at(waves, half, code, launch, _delay_from_count(waves, half, launch))
             for code, _, launch in measured}
    return edges, cpu


def bench_deck(pd_code, codes=(0, 15, 16, CODES - 1), max_step=2.0):
    """Plain deck of the probe that prints its own figures at any corner header."""
    groups, changes, measured, enables, stop = probe_plan(codes)
    body = path_lines({"vdd": 1.0, "vddq": 1.0}, pd_code, groups, enables, changes, stop, symbolic=True)
    lines = ["strobe path testbench",
             f"* generated by python3 -m dqslice.strobe --pd-code {pd_code} --bench benches/dqs_path_tb.sp",
             "* the bench channel is inline, and both pads are terminated at the tt code",
             ".include header.spice", ".include cells.spice", "",
             "* bench channel", channel.netlist()] + body
    lines += ["", f".tran {max_step:g}p {stop:.0f}p 0 {max_step:g}p uic", ".control", "run",
              "let half = v(vdd)[length(v(vdd)) - 1]/2", "let dpad = v(rdqs_t_pad) - v(rdqs_c_pad)"]
    for code, start, _ in measured:
        # count from the middle of the preamble, because both pads idle near 0 V before it and
        # the pair can cross zero there
        edge, begin = SETTLED_PERIODS, start + SHORT_PREAMBLE_PS / 2
        lines += [f"meas tran pad_{code} when dpad=0 rise={edge} td={begin:.0f}p",
                  f"meas tran er_{code} when v(clk_e)=$&half rise={edge} td={begin:.0f}p",
                  f"meas tran ef_{code} when v(clk_e)=$&half fall={edge} td={begin:.0f}p",
                  f"meas tran or_{code} when v(clk_o)=$&half rise={edge} td={begin:.0f}p",
                  f"let delay_{code} = (er_{code} - pad_{code})*1e12",
                  f"let duty_{code} = (ef_{code} - er_{code})*1e12 - {UI_PS:g}",
                  f"let odd_{code} = (or_{code} - er_{code})*1e12 - {UI_PS:g}",
                  f'echo "strobe_delay_code{code}_ps = $&delay_{code}"',
                  f'echo "strobe_duty_code{code}_ps = $&duty_{code}"',
                  f'echo "strobe_odd_code{code}_ps = $&odd_{code}"']
    codes = [code for code, _, _ in measured]
    steps = [f"step_{low}" for low, high in zip(codes, codes[1:]) if high == low + 1]
    for name in steps:
        low = int(name.split("_")[1])
        lines.append(f"let {name} = abs(delay_{low + 1} - delay_{low})")
    if steps:
        lines.append(f"let worst_step = {steps[0]}")
        for name in steps[1:]:
            lines += [f"if {name} > worst_step", f"let worst_step = {name}", "end"]
        lines.append('echo "worst_step_ps = $&worst_step"')
    if 0 in codes and FINE_CODES - 1 in codes:
        lines += [f"let fine_step_mean = (delay_{FINE_CODES - 1} - delay_0)/{FINE_CODES - 1}",
                  'echo "fine_step_mean_ps = $&fine_step_mean"']
    if 0 in codes and CODES - 1 in codes:
        lines += [f"let coarse_step_mean = (delay_{CODES - 1} - delay_0)/{CODES - 1}*{FINE_CODES}",
                  f"let range = delay_{CODES - 1} - delay_0", f"let range_ui = range/{UI_PS:g}",
                  'echo "coarse_step_mean_ps = $&coarse_step_mean"',
                  'echo "range_ps = $&range"', 'echo "range_ui = $&range_ui"']
    lines.append(f"let duty_worst = duty_{codes[0]}")
    for code in codes[1:]:
        lines += [f"if abs(duty_{code}) > abs(duty_worst)", f"let duty_worst = duty_{code}", "end"]
    lines.append('echo "duty_error_worst_ps = $&duty_worst"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def symbolic_pwl(pwl, name):
    """A PWL of 0 and 1 levels with the 1 written as the parameter `name`."""
    inner = pwl[pwl.index("(") + 1:pwl.rindex(")")].split()
    for index in range(1, len(inner), 2):
        value = float(inner[index])
        if value not in (0.0, 1.0):
            raise ValueError(f"level {value} is neither 0 nor 1")
        inner[index] = f"{{{name}}}" if value else "0"
    return "PWL(" + " ".join(inner) + ")"


def _delay_from_count(waves, half, launch):
    """Delay of the last period of a group, pairing pad and clk_e rises in order.

    After a static preamble the first clk_e rise belongs to the first pad rise.
    """
    time = waves["time"]
    pad = waves["v(rdqs_t_pad)"] - waves["v(rdqs_c_pad)"]
    pads = crossings(time, pad, 0.0, True)
    clocks = crossings(time, waves["v(clk_e)"], half, True)
    group_start = launch - (SETTLED_PERIODS - 1) * PERIOD_PS
    pad_group = pads[pads >= group_start][:SETTLED_PERIODS]
    clock_group = clocks[clocks >= pad_group[0]] if len(pad_group) else clocks[:0]
    if len(pad_group) < SETTLED_PERIODS or len(clock_group) < SETTLED_PERIODS:
        raise StrobeError(f"the group launched up to {launch:.0f} ps gives too few edges")
    delay = clock_group[SETTLED_PERIODS - 1] - pad_group[SETTLED_PERIODS - 1]
    if not 0 < delay < DELAY_LIMIT_PS:
        raise StrobeError(f"strobe delay {delay:.1f} ps is implausible")
    return delay


def estimate_from(edges):
    low, high = edges[0], edges[CODES - 1]
    return Estimate(pad_lag=low.pad_rise - low.launch, delay=(low.delay_ps, high.delay_ps),
                    fine=(low.fi_rise - low.co_rise, high.fi_rise - high.co_rise),
                    buffer=(low.e_rise - low.fi_rise + high.e_rise - high.fi_rise) / 2)


def idle_start(estimate):
    """rd_en rising just before the first pad edge of a start from idle."""
    return [(FIRST_LAUNCH_PS + estimate.pad_lag - UI_PS, 1)]


def chunked(codes, chunks):
    """codes cut into `chunks` runs of neighbouring codes, as even as the count allows."""
    codes = list(codes)
    if not (isinstance(chunks, int) and 1 <= chunks <= len(codes)):
        raise ValueError(f"cannot cut {len(codes)} codes into {chunks} runs")
    bounds = [round(len(codes) * k / chunks) for k in range(chunks + 1)]
    return [codes[bounds[k]:bounds[k + 1]] for k in range(chunks)]


def _side_by_side(function, jobs):
    """function(*job) for every job on its own thread, results in order."""
    with ThreadPoolExecutor(len(jobs)) as pool:
        return [future.result() for future in [pool.submit(function, *job) for job in jobs]]


def sweep(header, cells, folder, pd_code, estimate, codes=None, settle_periods=SETTLE_PERIODS,
          drift_periods=DRIFT_PERIODS, max_step=STEP_PS, wire_scale=1.0, log=print, chunks=1):
    """Delay, duty and odd timing at every code, in `chunks` transients of neighbouring codes.

    Each transient starts from idle, where both pads are low, so that the pair carries no
    differential level into the sweep, and settles at its first code. At the end of the last
    one the pair returns to idle, rests in the static preamble for its full length and
    toggles again at the last code, which shows how far the first edges after the preamble
    land from the settled ones. The transients run side by side, each in its own folder.

    Each transient but the first also runs the code before its own, and each but the last
    the code after them, and those two are not kept: so every kept code comes after and
    goes before the same code changes as in one transient, and the start from idle settles
    on a code that another transient measures. Without them the codes at the joins moved by
    up to 0.3 ps against one transient.
    """
    codes = list(range(CODES)) if codes is None else list(codes)
    parts = chunked(codes, chunks)
    if chunks == 1:
        return _sweep_run(header, cells, Path(folder), pd_code, estimate, codes, settle_periods, drift_periods,
                          max_step, wire_scale, log)
    jobs = []
    for index, part in enumerate(parts):
        lead_in = parts[index - 1][-1:] if index > 0 else []
        lead_out = parts[index + 1][:1] if index < len(parts) - 1 else []
        jobs.append((header, cells, Path(folder) / f"part{index}", pd_code, estimate, lead_in + part + lead_out,
                     settle_periods, drift_periods if index == len(parts) - 1 else 0, max_step, wire_scale, log))
    results = _side_by_side(_sweep_run, jobs)
    edges = {}
    for part, result in zip(parts, results):
        edges.update({code: result.edges[code] for code in part})
    return Sweep(edges, results[-1].drift_edges, results[0].settle_edges, sum(result.cpu_s for result in results))


def _sweep_run(header, cells, folder, pd_code, estimate, codes, settle_periods, drift_periods, max_step,
               wire_scale, log):
    values, folder = prepare(header, cells, folder, wire_scale)
    slots, groups, enables, stop = sweep_plan(codes, estimate, settle_periods, drift_periods)
    body = path_lines(values, pd_code, groups, enables, slot_changes(slots, estimate), stop, merged=True)
    vectors = list(PADS + CLOCKS + FINE_SELECTS + COARSE_SELECTS)
    log(f"strobe: sweep of {len(codes)} codes from {codes[0]}, {stop / 1000:.1f} ns")
    cpu = spice.run(deck_text("strobe path sweep", body, stop, max_step, vectors, "sweep.dat"), folder,
                    name="sweep", repeat_steps=repeat_steps(max_step), log=log).cpu_s
    result = sweep_edges(read_waves(folder / "sweep.dat", vectors), values["vdd"] / 2, slots, groups, estimate)
    result.cpu_s = cpu
    return result


def sweep_plan(codes, estimate, settle_periods=SETTLE_PERIODS, drift_periods=DRIFT_PERIODS):
    """Slots, strobe groups, rd_en changes and stop time of a sweep."""
    slots = sweep_slots(codes, estimate, FIRST_LAUNCH_PS, settle_periods)
    launches = [launch for slot in slots for launch in slot.launches]
    groups = [Group(launches, None, launches[-1] + PERIOD_PS - DRAM_EDGE_PS / 2)]
    enables = idle_start(estimate)
    if drift_periods:
        # replay the lane's read start: idle, static preamble, rd_en halfway, toggles
        flushed = launches[-1] + UI_PS + estimate.pad_lag + max(estimate.delay) + PERIOD_PS
        preamble = flushed + IDLE_GAP_PS
        first = preamble + STATIC_PREAMBLE_PS
        groups.append(Group([first + PERIOD_PS * k for k in range(drift_periods)], preamble))
        enables += [(flushed, 0), (preamble + STATIC_PREAMBLE_PS / 2, 1)]
    last = groups[-1].launches[-1]
    stop = last + UI_PS + estimate.pad_lag + estimate.delay_at(codes[-1]) + PERIOD_PS
    return slots, groups, enables, stop


def sweep_edges(waves, half, slots, groups, estimate):
    """The measured period of every slot, the settling from idle and the periods after the preamble."""
    edges = {slot.code: edge_at(waves, half, slot.code, slot.launches[-1], estimate.delay_at(slot.code))
             for slot in slots}
    check_selects(waves, half, slots[1:], edges)
    first, last = slots[0].code, slots[-1].code

    # skip the periods with every fine load switched in
    settle = [edge_at(waves, half, first, launch, estimate.delay_at(first))
              for launch in slots[0].launches[PRIME_PERIODS + 1:]]
    drift = [edge_at(waves, half, last, launch, estimate.delay_at(last))
             for launch in (groups[1].launches if len(groups) > 1 else [])]
    return Sweep(edges, drift, settle)


# Trim sweep

@dataclass
class TrimSlot:
    code: int
    launches: list       # launches held at this trim code; the last is measured
    switch: float        # time the trim sources start to move


def trim_plan(delay_code, estimate, codes=TRIM_CODES):
    """Two strobe periods a trim code, after the loads of both banks have been switched in.

    The code changes as the first period's rising edge reaches the corrector, after the
    previous code's falling edge has left it, and the second period is measured. A single
    period a code left steps of up to 1.6 ps and a dip at ss where a load group was switched
    in, because the load needs one whole period to settle. The run starts at the top code and
    then the bottom one, so that no load is connected for the first time in a measured period.
    """
    codes = list(codes)
    if not codes or len(set(codes)) != len(codes):
        raise ValueError("trim codes must be given once each")
    for code in codes:
        trim_bits(code)
    code_bits(delay_code)
    fine_in = estimate.pad_lag + estimate.delay_at(delay_code) - estimate.buffer
    launch = FIRST_LAUNCH_PS
    slots = [TrimSlot(TRIM_LIMIT, [launch + PERIOD_PS * k for k in range(TRIM_PRIME_PERIODS)], 0.0)]
    launch += PERIOD_PS * TRIM_PRIME_PERIODS
    for index, code in enumerate(codes):
        periods = TRIM_SETTLE_PERIODS if index == 0 else TRIM_PERIODS
        slots.append(TrimSlot(code, [launch + PERIOD_PS * k for k in range(periods)],
                              launch + fine_in - SELECT_DELAY_PS))
        launch += PERIOD_PS * periods
    stop = slots[-1].launches[-1] + UI_PS + fine_in + estimate.buffer + PERIOD_PS
    return slots, stop


def trim_sweep(header, cells, folder, pd_code, delay_code, estimate, codes=TRIM_CODES, max_step=STEP_PS,
               wire_scale=1.0, log=print, chunks=1):
    """Timing of the nominal path at one delay code and every trim code.

    With one chunk the edges come back as one dict by trim code. With more, the codes go in
    transients of neighbouring codes side by side, each primed at the top code as trim_plan
    says, each in its own folder and each measuring code 0 as well, and the edges come back
    as a list of dicts, one a transient. trim_tables takes every shift against code 0 of
    the same transient, because two transients differ by the integration's scatter at that
    code (0.1 to 0.2 ps at a 3 ps step).
    """
    codes = list(codes)
    if chunks == 1:
        return _trim_run(header, cells, Path(folder), pd_code, delay_code, estimate, codes, max_step, wire_scale,
                         log)
    jobs = [(header, cells, Path(folder) / f"part{index}", pd_code, delay_code, estimate, part, max_step,
             wire_scale, log) for index, part in enumerate(trim_parts(codes, chunks))]
    results = _side_by_side(_trim_run, jobs)
    return [part_edges for part_edges, _ in results], sum(cpu for _, cpu in results)


def trim_parts(codes, chunks):
    """Trim codes cut into runs of neighbours, with code 0 added to each run that lacks it."""
    codes = list(codes)
    if 0 not in codes:
        raise ValueError("the trim codes must hold code 0, against which every shift is taken")
    parts = []
    for part in chunked(codes, chunks):
        if 0 not in part:
            part = part + [0] if max(part) < 0 else [0] + part
        parts.append(part)
    return parts


def _trim_run(header, cells, folder, pd_code, delay_code, estimate, codes, max_step, wire_scale, log):
    values, folder = prepare(header, cells, folder, wire_scale)
    slots, stop = trim_plan(delay_code, estimate, codes)
    launches = [launch for slot in slots for launch in slot.launches]
    groups = [Group(launches, None, launches[-1] + PERIOD_PS - DRAM_EDGE_PS / 2)]
    trims = [(0.0 if index == 0 else slot.switch, slot.code) for index, slot in enumerate(slots)]
    body = path_lines(values, pd_code, groups, idle_start(estimate), [(0.0, delay_code)], stop, trims=trims,
                      merged=True)
    vectors = list(PADS + CLOCKS) + ["v(dcc_out)"] + list(TRIM_SELECTS["neg"] + TRIM_SELECTS["pos"])
    log(f"strobe: trim sweep of {len(slots) - 1} codes from {codes[0]} at delay code {delay_code}, "
        f"{stop / 1000:.1f} ns")
    cpu = spice.run(deck_text("strobe path trim sweep", body, stop, max_step, vectors, "trim.dat"), folder,
                    name="trim", repeat_steps=repeat_steps(max_step), log=log).cpu_s
    waves = read_waves(folder / "trim.dat", vectors)
    half = values["vdd"] / 2
    edges = {slot.code: edge_at(waves, half, delay_code, slot.launches[-1], estimate.delay_at(delay_code))
             for slot in slots[1:]}
    check_trim_selects(waves, half, edges)
    return edges, cpu


def check_trim_selects(waves, half, edges):
    """Raise when a bank's enables moved while a measured edge it controls was in the corrector."""
    time = waves["time"]
    rises = crossings(time, waves["v(dcc_out)"], half, True)
    falls = crossings(time, waves["v(dcc_out)"], half, False)
    for bank, names in TRIM_SELECTS.items():
        missing = [name for name in names if name not in waves]
        if missing:
            raise StrobeError(f"the trim sweep saved no {missing[0]}")
        moves = np.sort(np.concatenate([crossings(time, waves[name], half, rising)
                                        for name in names for rising in (True, False)]))
        for code, edge in edges.items():
            if bank == "neg":
                start, outputs = edge.fi_rise, rises
            else:
                start, outputs = edge.fi_fall, falls
            end = first_after(outputs, start, start + PERIOD_PS / 2, f"corrector output edge after {start:.1f} ps")
            inside = moves[(moves > start - FINE_GUARD_PS) & (moves < end + FINE_GUARD_PS)]
            if len(inside):
                raise StrobeError(f"trim code {code}: a {bank} bank enable moved at {inside[0]:.1f} ps, "
                                  f"while the measured edge was in the corrector from {start:.1f} to {end:.1f} ps")


def trim_odd(edges):
    """odd_ps of each trim code less the pads' own duty error in that period.

    The pads still settle from idle in the first periods of a trim sweep, by about 0.2 ps at
    the bottom code, and that is no part of the corrector's shift.
    """
    return {code: edge.odd_ps - edge.pad_duty_ps for code, edge in edges.items()}


def trim_shift(odd_by_code, sparse=False):
    """Change of odd_ps at every trim code against code 0, index code + 31.

    With sparse set, the codes between the measured ones are filled in linearly.
    """
    if sparse:
        if 0 not in odd_by_code:
            raise StrobeError("trim code 0 was not measured")
        odd_by_code = dict(zip(TRIM_CODES, filled(odd_by_code, list(TRIM_CODES))))
    missing = [code for code in TRIM_CODES if code not in odd_by_code]
    if missing:
        raise StrobeError(f"trim codes {missing[:8]} were not measured")
    if not all(math.isfinite(odd_by_code[code]) for code in TRIM_CODES):
        raise StrobeError("a trim code's odd_ps is not finite")
    return [odd_by_code[code] - odd_by_code[0] for code in TRIM_CODES]


def filled(values_by_code, codes):
    """Values at every one of `codes`, linear between the measured ones.

    The first and last of `codes` must have been measured, so nothing is extrapolated.
    """
    measured = sorted(values_by_code)
    if not measured or measured[0] != codes[0] or measured[-1] != codes[-1]:
        raise StrobeError(f"the measured codes must include {codes[0]} and {codes[-1]}")
    values = [values_by_code[code] for code in measured]
    if not all(math.isfinite(value) for value in values):
        raise StrobeError("a measured value is not finite")
    return [float(value) for value in np.interp(codes, measured, values)]


def trim_tables(edges, sparse=False):
    """clk_e and clk_o rise shift at every trim code against code 0, index code + 31.

    clk_e is timed from the pad's rising crossing and clk_o from its falling one, so that the
    pads' settling from idle (see trim_odd) stays out of both tables. edges is one dict by
    trim code, or a list of them from transients side by side, each of which holds code 0;
    each code's shift is then taken against code 0 of its own transient.
    """
    parts = [edges] if isinstance(edges, dict) else list(edges)
    if not parts or any(0 not in part for part in parts):
        raise StrobeError("every trim transient must measure trim code 0")

    def shifts(timing):
        merged = {}
        for part in parts:
            values = {code: timing(edge) for code, edge in part.items()}
            merged.update({code: value - values[0] for code, value in values.items()})
        return trim_shift(merged, sparse)

    return (shifts(lambda edge: edge.e_rise - edge.pad_rise),
            shifts(lambda edge: edge.o_rise - edge.pad_fall))


def trim_figures(dcc_even_ps, dcc_odd_ps):
    """Largest step of the odd timing change, its range each way and whether every step is positive."""
    tables = []
    for name, table in (("dcc_even_ps", dcc_even_ps), ("dcc_odd_ps", dcc_odd_ps)):
        if len(table) != len(TRIM_CODES):
            raise ValueError(f"{name} has {len(table)} entries, not {len(TRIM_CODES)}")
        if table[TRIM_LIMIT] != 0.0:
            raise ValueError(f"{name} is not zero at trim code 0")
        if not all(math.isfinite(value) for value in table):
            raise ValueError(f"a {name} entry is not finite")
        tables.append(table)
    shift = [odd - even for even, odd in zip(*tables)]
    steps = [high - low for low, high in zip(shift, shift[1:])]
    largest = max(range(len(steps)), key=lambda index: (abs(steps[index]), -index))
    return {"step_ps": abs(steps[largest]), "step_code": TRIM_CODES[largest],
            "range_neg_ps": shift[0], "range_pos_ps": shift[-1],
            "monotonic": all(step > 0 for step in steps)}


# Mismatch runs

def part_codes(duty_code, taps=PART_TAPS):
    """Delay codes of the mismatch runs: the taps, with the one nearest duty_code moved onto it."""
    code_bits(duty_code)
    codes = list(taps)
    nearest = min(range(len(codes)), key=lambda index: (abs(codes[index] - duty_code), index))
    codes[nearest] = duty_code
    return sorted(set(codes))


def part_plan(codes, estimate):
    """Slots, rd_en changes and stop time of a run from idle through a few delay codes.

    The first code is held for SEED_PERIODS from idle and measured in its last period. Each
    later code is a coarse change with one spare period, one fewer than in the sweep. At tt
    the deviations of a seed moved by at most 0.05 ps against two spare periods.
    """
    codes = list(codes)
    if not codes or len(set(codes)) != len(codes):
        raise ValueError("part codes must be given once each")
    for code in codes:
        code_bits(code)
    slots = sweep_slots(codes, estimate, FIRST_LAUNCH_PS, SEED_PERIODS, PART_PERIODS)
    stop = slots[-1].launches[-1] + UI_PS + estimate.pad_lag + estimate.delay_at(codes[-1]) + PERIOD_PS / 2
    return slots, idle_start(estimate), stop


def _part_run(values, folder, pd_code, codes, trim, seed, estimate, name, blocks, expected, max_step, scale=1.0,
              log=print):
    """Edges of one run at a few delay codes and one trim code, nominal (seed None) or drawn.

    The seed's offsets are scaled by `scale` in the blocks named.
    """
    slots, enables, stop = part_plan(codes, estimate)
    launches = [launch for slot in slots for launch in slot.launches]
    vectors = list(PADS + CLOCKS + FINE_SELECTS + COARSE_SELECTS)
    body = path_lines(values, pd_code, [Group(launches)], enables, slot_changes(slots), stop,
                      mismatch=0 if seed is None else scale, mismatch_blocks=blocks, trims=[(0.0, trim)],
                      merged=True)
    (folder / f"header_{name}.spice").write_text(seeded_header((folder / "header.spice").read_text(), seed or 1))
    result = spice.run(deck_text(f"strobe path mismatch {name}", body, stop, max_step, vectors, f"{name}.dat",
                                 header=f"header_{name}.spice", report_mismatch=seed is not None),
                       folder, name=name, repeat_steps=repeat_steps(max_step), log=log, nice=spice.DRAW_NICE)
    text, cpu = result.log, result.cpu_s
    drawn = check_mismatch(mismatch_values(text), expected, blocks) if seed is not None else None
    waves = read_waves(folder / f"{name}.dat", vectors)
    half = values["vdd"] / 2
    edges = {slot.code: edge_at(waves, half, slot.code, slot.launches[-1], estimate.delay_at(slot.code))
             for slot in slots}
    check_selects(waves, half, slots[1:], edges)
    return edges, drawn, cpu


@dataclass
class Draw:
    """One drawn part on transistors at one delay and trim code."""

    seed: int
    scale: float
    delay_code: int
    dcc_code: int
    duty_ps: float
    odd_ps: float
    cpu_s: float


def scaled_draw(header, cells, folder, pd_code, delay_code, dcc_code, seed, scale=1.0, estimate=None,
                max_step=STEP_PS, wire_scale=1.0, log=print, unscaled=()):
    """The draw of `seed` with every offset of the path scaled by `scale`, at one delay and trim code.

    The blocks named in unscaled keep their drawn offsets as they are.

    Seed None is the nominal path. Without an estimate, a probe of codes 255 and 0 places the
    edges first, and its CPU time is counted.
    """
    header, cells = _text(header), _text(cells)
    folder = Path(folder)
    trim_bits(dcc_code)
    code_bits(delay_code)
    if not (math.isfinite(scale) and scale > 0):
        raise ValueError(f"offset scale {scale} is not a positive number")
    cpu = 0.0
    if estimate is None:
        edges, cpu = probe(header, cells, folder / "probe", pd_code, codes=(CODES - 1, 0), max_step=PROBE_STEP_PS,
                           wire_scale=wire_scale, log=log)
        estimate = estimate_from(edges)
    values, run_folder = prepare(header, cells, folder / "drawn", wire_scale)
    part = f"seed{seed}_scale{scale:g}" if seed else "nominal"
    name = f"{part}_code{delay_code}_trim{dcc_code}".replace("-", "m").replace(".", "p")
    log(f"strobe: delay code {delay_code}, trim {dcc_code}, {part}")
    expected = _path_transistors(cells)
    unknown = set(unscaled) - set(BLOCKS)
    if unknown:
        raise ValueError(f"no strobe block named {sorted(unknown)}")
    factors = {block: 1.0 if block in unscaled else scale for block in BLOCKS}
    edges, _, run_cpu = _part_run(values, run_folder, pd_code, [delay_code], dcc_code, seed, estimate, name,
                                  tuple(BLOCKS), expected, max_step, factors, log=log)
    edge = edges[delay_code]
    return Draw(seed, scale if seed else 0.0, delay_code, dcc_code, edge.duty_ps, edge.odd_ps, cpu + run_cpu)


def trimmed_duty(header, cells, folder, pd_code, delay_code, dcc_code, seed, estimate=None, max_step=STEP_PS,
                 wire_scale=1.0, log=print):
    """duty_ps, odd_ps and CPU seconds of a seeded path at one delay and trim code."""
    draw = scaled_draw(header, cells, folder, pd_code, delay_code, dcc_code, seed, 1.0, estimate, max_step,
                       wire_scale, log)
    return draw.duty_ps, draw.odd_ps, draw.cpu_s


def part_runs(header, cells, folder, pd_code, codes, estimate, seeds=SEEDS, max_step=STEP_PS, wire_scale=1.0,
              blocks=tuple(BLOCKS), workers=PART_WORKERS, log=print):
    """Edges of clk_e and clk_o at a few delay codes with the trim at 0, nominal and for each seed.

    Each seed is its own run with its own .option seed, so that seed N draws exactly the
    offsets it drew in the earlier runs at one code. Every transistor draws its offset in
    every run, and blocks picks those whose offsets are applied. The runs go side by side on
    `workers` threads, and the CPU time returned is the sum of the runs' own.
    """
    values, folder = prepare(header, cells, folder, wire_scale)
    expected = _path_transistors(cells, [BLOCKS[block] for block in blocks])

    def one(seed):
        name = "nominal" if seed is None else f"seed{seed}"
        log(f"strobe: codes {list(codes)}, {name}")
        return _part_run(values, folder, pd_code, codes, 0, seed, estimate, name, blocks, expected, max_step,
                         log=log)

    with ThreadPoolExecutor(max(1, workers)) as pool:
        jobs = {seed: pool.submit(one, seed) for seed in (None,) + tuple(seeds)}
        results = {seed: job.result() for seed, job in jobs.items()}
    for seed, (_, _, run_cpu) in results.items():
        log(f"strobe: {'nominal' if seed is None else f'seed {seed}'} at codes {list(codes)} took "
            f"{run_cpu:.1f} CPU s")
    cpu = sum(run_cpu for _, _, run_cpu in results.values())

    # every seed must draw its own offsets
    runs, draws = {}, {}
    for seed, (edges, drawn, _) in results.items():
        if drawn is not None:
            fingerprint = tuple(drawn[:8])
            if fingerprint in draws:
                raise StrobeError(f"seeds {draws[fingerprint]} and {seed} drew the same offsets")
            draws[fingerprint] = seed
        runs[seed] = edges
    return runs, cpu


def part_table(runs, codes, seeds):
    """odd_ps less the nominal one at each code, a row for each seed."""
    if None not in runs:
        raise StrobeError("the nominal part run is missing")
    table = []
    for seed in seeds:
        if seed not in runs:
            raise StrobeError(f"seed {seed} was not run")
        row = [runs[seed][code].odd_ps - runs[None][code].odd_ps for code in codes]
        if not all(math.isfinite(value) for value in row):
            raise StrobeError(f"seed {seed}: an odd_ps is not finite")
        table.append(row)
    return table


def part_draw(tables, sign, delay_code, seeds=SEEDS):
    """(seed, scale) of the 3-sigma strobe part of `sign` at a delay code.

    At the part code nearest delay_code, the draw of largest sign * deviation is scaled to
    the draws' mean there plus sign * 3 times the upper bound of their pooled sigma, the
    part that the model's margin rows judge (model.part_sigma_bound).
    """
    return part_draws(tables, sign, delay_code, seeds)[0]


def part_draws(tables, sign, delay_code, seeds=SEEDS):
    """Every (seed, scale) that part_draw could take, the draw of largest deviation first.

    Only draws that lie on the part's side at the part code nearest delay_code are listed.
    """
    if sign not in (-1, 1):
        raise ValueError(f"sign {sign} is neither -1 nor 1")
    code_bits(delay_code)
    codes, table = list(tables.part_codes), np.asarray(tables.part_odd_ps, dtype=float)
    if not codes:
        raise ValueError("the tables hold no mismatch draws")
    if table.shape != (len(seeds), len(codes)) or not np.all(np.isfinite(table)):
        raise ValueError(f"part_odd_ps must be {len(seeds)} finite rows of {len(codes)} codes")
    column = min(range(len(codes)), key=lambda index: (abs(codes[index] - delay_code), index))
    values = table[:, column]
    target = values.mean() + sign * PART_SIGMA * part_sigma_bound(table)[1]
    order = [int(index) for index in np.argsort(-sign * values, kind="stable") if sign * values[index] > 0]
    if not order or sign * target <= 0:
        raise ValueError(f"no draw lies on the {'+' if sign > 0 else '-'} side at code {codes[column]}")
    return [(seeds[index], float(target / values[index])) for index in order]


def rescaled(scale, target_ps, deviation_ps):
    """Offset scale that moves a draw measured at `deviation_ps` with `scale` onto `target_ps`.

    The odd timing deviation goes nearly linearly with the scale of every offset, so the
    draw is scaled by the ratio. A deviation of the other sign than the target, or none,
    cannot be scaled onto it and raises.
    """
    for name, value in (("scale", scale), ("target", target_ps), ("deviation", deviation_ps)):
        if not math.isfinite(value):
            raise ValueError(f"{name} {value!r} is not finite")
    if scale <= 0:
        raise ValueError(f"offset scale {scale} is not positive")
    if target_ps * deviation_ps <= 0:
        raise ValueError(f"a draw that deviates by {deviation_ps:+.2f} ps cannot be scaled to {target_ps:+.2f} ps")
    return scale * target_ps / deviation_ps


def worst_deviation(odd_by_seed):
    """The seed whose |odd_ps| is largest, and its odd_ps less the nominal one (key None)."""
    if None not in odd_by_seed:
        raise ValueError("the nominal run is missing")
    seeds = {key: value for key, value in odd_by_seed.items() if key is not None}
    odd, seed = worst_signed(seeds)
    if not math.isfinite(odd_by_seed[None]):
        raise ValueError("the nominal odd_ps is not finite")
    return odd - odd_by_seed[None], seed


def seeded_header(header, seed):
    """The corner header with its own seed replaced, because the first seed given wins."""
    return f".option seed={seed}\n" + re.sub(r"(?im)^\s*\.option\s+seed\s*=.*(\n|$)", "", header)


def _path_transistors(cells, names=tuple(BLOCKS.values())):
    """Transistors in the named cells of the strobe path, nested cells counted per use."""
    bodies, stack = {}, []
    for line in cells.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            stack.append((words[1].lower(), []))
        elif keyword == ".ends":
            if not stack:
                raise StrobeError("the cells close a subcircuit that was never opened")
            name, lines = stack.pop()
            bodies[name] = lines
        elif stack:
            stack[-1][1].append(words)

    def count(name):
        if name not in bodies:
            raise StrobeError(f"the cells hold no {name}")
        total = 0
        for words in bodies[name]:
            if words[0][0] in "Nn":
                total += 1
            elif words[0][0] in "Xx":
                total += count([word for word in words if "=" not in word][-1].lower())
        return total

    return sum(count(name) for name in names)


# Figures

def worst_step(delay_by_code):
    """Largest |d(n+1) - d(n)| over the measured neighbours, and its lower code."""
    pairs = [(abs(delay_by_code[n + 1] - delay_by_code[n]), n)
             for n in sorted(delay_by_code) if n + 1 in delay_by_code]
    if not pairs:
        raise ValueError("no two neighbouring codes were measured")
    step, code = max(pairs)
    return step, code


def delay_range(delay_by_code):
    """d(255) - d(0)."""
    try:
        return delay_by_code[CODES - 1] - delay_by_code[0]
    except KeyError as error:
        raise ValueError("the range needs codes 0 and 255") from error


def worst_signed(values):
    """The value of largest magnitude, with its sign, and its key."""
    if not values:
        raise ValueError("no values to pick a worst from")
    key = max(values, key=lambda k: (abs(values[k]), k))
    if not math.isfinite(values[key]):
        raise ValueError(f"{key}: value is not finite")
    return values[key], key


def drift(launch_delays, settled, first_data):
    """Launch-to-clk_e delay at the first data edge, after first_data toggles, less the settled one."""
    if not 0 <= first_data < len(launch_delays):
        raise ValueError(f"{len(launch_delays)} periods cannot give the drift after {first_data} toggles")
    if not all(math.isfinite(value) for value in list(launch_delays) + [settled]):
        raise ValueError("a delay is not finite")
    return launch_delays[first_data] - settled


def run(header, cells, folder, pd_code, toggle_cycles=2, seeds=SEEDS, max_step=STEP_PS, wire_scale=1.0,
        sparse=False, sparse_trim=None, log=print):
    """Strobe tables and the runs behind them.

    With no seeds, only the nominal path is run, the part tables stay empty and
    duty_error_ps_worst is the nominal path's own worst duty error. A sparse run measures
    SPARSE_CODES and SPARSE_TRIMS and fills the tables in between, so its step_ps is the
    largest step between measured neighbours (the coarse joins) and not the row's figure.
    sparse_trim, when given, sets the trim sweep apart from the delay sweep: a full delay
    sweep with a sparse trim gives the delay step row and trains a nominal part.
    """
    sparse_trim = sparse if sparse_trim is None else sparse_trim
    header, cells = _text(header), _text(cells)
    folder = Path(folder)
    seeds = tuple(seeds)
    probed, cpu = probe(header, cells, folder / "probe", pd_code, codes=(CODES - 1, 0), max_step=PROBE_STEP_PS,
                        wire_scale=wire_scale, log=log)
    probe_cpu = cpu
    estimate = estimate_from(probed)
    log(f"strobe: probe d(0) {estimate.delay[0]:.1f} ps, d(255) {estimate.delay[1]:.1f} ps, CPU {cpu:.0f} s")

    # sweep every code and replay the lane's preamble, beside the trim sweep and the mismatch
    # draws at the codes of the top coarse tap
    codes, table, runs, part_cpu = [], [], {}, 0.0
    with ThreadPoolExecutor(2) as pool:
        sweep_job = pool.submit(sweep, header, cells, folder / "sweep", pd_code, estimate,
                                codes=SPARSE_CODES if sparse else None, drift_periods=toggle_cycles + 2,
                                max_step=max_step, wire_scale=wire_scale, log=log,
                                chunks=1 if sparse else SWEEP_CHUNKS)
        trim_job = pool.submit(trim_sweep, header, cells, folder / "trim", pd_code, DUTY_CODE, estimate,
                               codes=SPARSE_TRIMS if sparse_trim else TRIM_CODES, max_step=max_step,
                               wire_scale=wire_scale, log=log, chunks=1 if sparse_trim else TRIM_CHUNKS)
        if seeds:
            codes = part_codes(DUTY_CODE)
            runs, part_cpu = part_runs(header, cells, folder / "seeds", pd_code, codes, estimate, seeds=seeds,
                                       max_step=max_step, wire_scale=wire_scale, log=log)
        result = sweep_job.result()
        trims, trim_cpu = trim_job.result()
    cpu += result.cpu_s
    delays = dict(enumerate(result.table("delay_ps", sparse)))
    duties = {code: edge.duty_ps for code, edge in result.edges.items()}
    step, step_code = worst_step({code: edge.delay_ps for code, edge in result.edges.items()})
    nominal_worst, duty_code = worst_signed(duties)
    log(f"strobe: step {step:.2f} ps at code {step_code}, range {delay_range(delays):.1f} ps, "
        f"worst duty {nominal_worst:.2f} ps at code {duty_code}, CPU {result.cpu_s:.0f} s")
    nominal_cpu = cpu + trim_cpu
    cpu = nominal_cpu + part_cpu
    dcc_even, dcc_odd = trim_tables(trims, sparse_trim)
    trim = trim_figures(dcc_even, dcc_odd)
    log(f"strobe: trim step {trim['step_ps']:.2f} ps at code {trim['step_code']}, range {trim['range_neg_ps']:.1f} "
        f"to {trim['range_pos_ps']:+.1f} ps at delay code {DUTY_CODE}, "
        f"{'monotonic' if trim['monotonic'] else 'NOT monotonic'}, CPU {trim_cpu:.0f} s")

    # the draws' duty change at the part code nearest the worst nominal one
    worst, seed, deviation, odd_seed, part_code = nominal_worst, None, 0.0, None, None
    if seeds:
        table = part_table(runs, codes, seeds)
        part_code = min(codes, key=lambda code: (abs(code - duty_code), code))
        at_duty = {key: edges[part_code] for key, edges in runs.items()}
        worst, seed = worst_signed({key: duties[duty_code] + edge.duty_ps - at_duty[None].duty_ps
                                    for key, edge in at_duty.items() if key is not None})
        deviation, odd_seed = worst_deviation({key: edge.odd_ps for key, edge in at_duty.items()})
        log(f"strobe: worst duty error {worst:.2f} ps (seed {seed}) at code {duty_code}, worst odd deviation "
            f"{deviation:.2f} ps (seed {odd_seed}) at part code {part_code}, CPU {part_cpu:.0f} s")
    log(f"strobe: CPU {cpu:.0f} s, of which nominal path {nominal_cpu:.0f} s and mismatch draws {part_cpu:.0f} s")

    tables = StrobeTables(
        delay_ps=result.table("delay_ps", sparse), odd_ps=result.table("odd_ps", sparse),
        duty_error_ps_worst=worst,
        drift_ps=drift([edge.launch_delay_ps for edge in result.drift_edges],
                       result.edges[CODES - 1].launch_delay_ps, toggle_cycles),
        step_ps=step, range_ps=delay_range(delays), duty_code=duty_code,
        dcc_even_ps=dcc_even, dcc_odd_ps=dcc_odd, part_codes=codes, part_odd_ps=table)
    details = {"cpu_s": cpu, "nominal_cpu_s": nominal_cpu, "part_cpu_s": part_cpu, "probe_cpu_s": probe_cpu,
               "sweep_cpu_s": result.cpu_s, "trim_cpu_s": trim_cpu, "step_code": step_code, "duty_code": duty_code,
               "duty_seed": seed, "odd_seed": odd_seed, "odd_dev_ps": deviation, "seeds": seeds,
               "part_code": part_code,
               "part_duty_ps": {key: [edges[code].duty_ps for code in codes] for key, edges in runs.items()},
               "part_odd_abs_ps": {key: [edges[code].odd_ps for code in codes] for key, edges in runs.items()},
               "trim": trim, "sweep": result, "probe": probed, "estimate": estimate}
    return tables, details


def characterise(header, cells, folder, pd_code, **options):
    """StrobeTables at the corner of `header`, with the pads terminated at pd_code."""
    return run(header, cells, folder, pd_code, **options)[0]


def delays(header, cells, codes, folder, pd_code=64, **options):
    """Settled delay in ps from the RDQS pad crossing to clk_e rising, at each code."""
    edges, _ = probe(_text(header), _text(cells), folder, pd_code, codes=codes, **options)
    return {code: edge.delay_ps for code, edge in edges.items()}


def _text(source):
    return source.read_text() if isinstance(source, Path) else source


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Characterise the strobe path at one corner.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--pd-code", type=int, required=True, help="termination code of both strobe pads")
    parser.add_argument("--toggle-cycles", type=int, default=2)
    parser.add_argument("--wire-scale", type=float, default=1.0)
    parser.add_argument("--nominal", action="store_true", help="run the nominal path only, no mismatch draws")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--json", type=Path, help="write the tables and the drift curve here")
    parser.add_argument("--bench", type=Path, help="write the plain testbench deck here and stop")
    parser.add_argument("--trim-at", type=int, metavar="CODE",
                        help="run only the probe and the trim sweep at this delay code")
    args = parser.parse_args(argv)
    if args.bench:
        args.bench.write_text(bench_deck(args.pd_code))
        return 0

    # take the corner from signoff when it hands one over
    handed = spice.corner_from_env()
    header, cells = handed if handed else (spice.header_text(args.corner), spice.cells_text())
    folder = args.folder or spice.ROOT / "build" / "strobe" / args.corner
    if args.trim_at is not None:
        return trim_main(_text(header), _text(cells), folder, args)
    tables, details = run(header, cells, folder, args.pd_code, toggle_cycles=args.toggle_cycles,
                          seeds=() if args.nominal else SEEDS, wire_scale=args.wire_scale)

    # print the figures
    sweep_result = details["sweep"]
    figures = {"strobe_step_ps": tables.step_ps, "strobe_step_code": details["step_code"],
               "strobe_range_ps": tables.range_ps, "strobe_range_ui": tables.range_ps / UI_PS,
               "strobe_delay_code0_ps": tables.delay_ps[0], "strobe_delay_code255_ps": tables.delay_ps[-1],
               "strobe_duty_error_ps_worst": tables.duty_error_ps_worst, "strobe_duty_code": details["duty_code"],
               "strobe_duty_nominal_ps": sweep_result.edges[details["duty_code"]].duty_ps,
               "strobe_drift_ps": tables.drift_ps, "strobe_cpu_s": details["cpu_s"],
               "strobe_nominal_cpu_s": details["nominal_cpu_s"], "strobe_part_cpu_s": details["part_cpu_s"],
               "strobe_probe_cpu_s": details["probe_cpu_s"], "strobe_sweep_cpu_s": details["sweep_cpu_s"]}
    if tables.part_codes:
        figures.update(strobe_duty_dev_ps=details["odd_dev_ps"], strobe_odd_seed=details["odd_seed"],
                       strobe_duty_seed=details["duty_seed"])
        for index, code in enumerate(tables.part_codes):
            column = np.array([row[index] for row in tables.part_odd_ps])
            figures[f"strobe_part_mean_code{code}_ps"] = column.mean()
            figures[f"strobe_part_sigma_code{code}_ps"] = column.std(ddof=1)
        pooled, bound = part_sigma_bound(tables.part_odd_ps)
        figures.update(strobe_part_sigma_pooled_ps=pooled, strobe_part_sigma_bound_ps=bound)
    figures.update(trim_printout(details["trim"], details["trim_cpu_s"]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for cycles, value in enumerate(sweep_result.drift_ps()):
        print(f"strobe_drift_after_{cycles}_toggles_ps = {value:.4g}")
    if args.json:
        args.json.write_text(json.dumps({
            "corner": args.corner, "pd_code": args.pd_code, "tables": tables.__dict__, "figures": figures,
            "drift_curve_ps": sweep_result.drift_ps(),
            "duty_ps": sweep_result.table("duty_ps"),
            "seeds": list(details["seeds"]),
            "part_duty_ps": {str(key): value for key, value in details["part_duty_ps"].items()},
            "part_odd_abs_ps": {str(key): value for key, value in details["part_odd_abs_ps"].items()},
            "settle_launch_delay_ps": [edge.launch_delay_ps for edge in sweep_result.settle_edges]}, indent=1))
    return 0


def trim_printout(trim, cpu):
    return {"dcc_step_ps": trim["step_ps"], "dcc_step_code": trim["step_code"],
            "dcc_range_neg_ps": trim["range_neg_ps"], "dcc_range_pos_ps": trim["range_pos_ps"],
            "dcc_monotonic": int(trim["monotonic"]), "dcc_cpu_s": cpu}


def trim_main(header, cells, folder, args):
    """Probe and trim sweep alone, with both shift tables printed."""
    edges, cpu = probe(header, cells, folder / "probe", args.pd_code, codes=(CODES - 1, 0),
                       max_step=PROBE_STEP_PS, wire_scale=args.wire_scale)
    estimate = estimate_from(edges)
    trims, trim_cpu = trim_sweep(header, cells, folder / "trim", args.pd_code, args.trim_at, estimate,
                                 wire_scale=args.wire_scale)
    even, odd = trim_tables(trims)
    figures = trim_printout(trim_figures(even, odd), trim_cpu)
    figures.update(dcc_code0_duty_ps=trims[0].duty_ps, dcc_code0_odd_ps=trims[0].odd_ps,
                   dcc_probe_cpu_s=cpu)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("dcc_even_ps:", " ".join(f"{value:.3f}" for value in even))
    print("dcc_odd_ps:", " ".join(f"{value:.3f}" for value in odd))
    if args.json:
        args.json.write_text(json.dumps({"corner": args.corner, "pd_code": args.pd_code, "delay_code": args.trim_at,
                                         "dcc_even_ps": even, "dcc_odd_ps": odd, "figures": figures}, indent=1))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
