"""ZQ replica tables and comparator offset"""

import argparse
import math
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import common, spice

CODES = 128
SEEDS = list(range(1, 17))
SEED_WORKERS = 4
SWEEP_POINTS = 50
BENCH = spice.ROOT / "benches" / "zq_cmp_tb.sp"
MAX_STEP = "100p"
GUIDE_GAP = 10e-12
GUIDE_SPAN = 320e-12
GUIDE_LEAD_GAP = 25e-12
GUIDE_PAIRS_A_LINE = 8
GUIDE_BLOCK = re.compile(r"(?m)^\* time step guides, which drive nothing\n(?:.*\n)*?Rguide guide 0 1k\n")
RETRY_STEP = "7p"
CHECK_PERIOD = 4e-9
CHECK_CYCLES = 2
CHECK_SETTLE = 12e-9
CLOCK_EDGE = 20e-12
UP_LOAD = "{(1f + 8f*wire_scale)*cap_scale}"
CHECK = re.compile(r"^\s*zq_check\s+(pd|pu)\s+(\d+)\s+(\S+)\s*$", re.MULTILINE)

IV_DECK = """zq leg currents
.include header.spice
.include cells.spice
.csparam vddq_cs={{vddq}}

* supplies and the swept node
Vdd vdd 0 {{vdd}}
Vddq vddq 0 {{vddq}}
Vnode node 0 0

{legs}

.control
set wr_singlescale
set wr_vecnames
let step = vddq_cs/{points}
let top = vddq_cs + step/2
dc Vnode 0 $&top $&step
{writes}
.endc
.end
"""

CHECK_DECK = """zq replica and comparator at the found codes
.include header.spice
.include cells.spice

* supplies, ramped from rest
Vdd vdd 0 pwl(0 0 100p {{vdd}})
Vddq vddq 0 pwl(0 0 100p {{vddq}})

* codes and mode from the logic, one phase a code after the settling time
{codes}

* external reference on the pin
Rzq vddq zq_pin {{zq_ref_ohm}}

* replica and comparator
Xrep pd0 pd1 pd2 pd3 pd4 pd5 pd6 pu0 pu1 pu2 pu3 pu4 pu5 pu6 mode zq_pin cmp_in ref vdd vddq 0 zq_replica
Ccmp cmp_in 0 {{0.15f*cap_scale*wire_scale}}
Cref ref 0 {{0.15f*cap_scale*wire_scale}}
Xcmp cmp_in ref clk up vdd 0 zq_cmp
Cup up 0 {up_load}

* 250 MHz clock through 50 ohm and a bench buffer
Vck ck_src 0 pulse(0 {{vdd}} {half} {edge} {edge} {width} {period})
Rck ck_src ck_in 50
Nb1p ck_mid ck_in vdd vdd pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7
Nb1n ck_mid ck_in 0 0 nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7
Nb2p clk ck_mid vdd vdd pmos_rvt nfin=4 nf=2 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7
Nb2n clk ck_mid 0 0 nmos_rvt nfin=4 nf=2 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7

.control
tran {step} {stop} 0 {step} uic
{prints}
.endc
.end
"""


class ZqError(RuntimeError):
    pass


@dataclass
class ZqTables:
    """Replica node tables and comparator figures at one corner, from transistors."""

    vddq: float                       # V
    ref_v: float                      # divider level at the comparator, V
    pd_node_v: list                   # pd-mode comparator input at each pd code, V
    cmp_offset_mv_3sigma: float       # |mean| + 3 sigma over the seeds, mV
    cmp_noise_mv_rms: float           # input-referred, mV
    cmp_up_when_input_above_ref: bool
    zq_ref_ohm: float = 0.0
    sweep_v: list = field(default_factory=list, repr=False)      # leg voltage grid, V
    pd_current: list = field(default_factory=list, repr=False)   # [code][point] into vss, A
    pu_current: list = field(default_factory=list, repr=False)   # [code][point] from vddq, A
    offsets_mv: list = field(default_factory=list)               # one a seed, from seed 1
    seeds: list = field(default_factory=list)                    # none: offset figure set to 0
    report: dict = field(default_factory=dict)
    cpu_s: float = 0.0                # the runs' own CPU time, summed

    def pu_node_v(self, pd_code):
        """Comparator input in pu mode at every pu code, against the replica pull-down at pd_code."""
        if not 0 <= pd_code < CODES:
            raise ValueError(f"pd code {pd_code} is outside 0 to {CODES - 1}")
        volts = np.asarray(self.sweep_v)
        sink = np.asarray(self.pd_current[pd_code])
        return [crossing(volts, np.asarray(source) - sink) for source in self.pu_current]

    def to_dict(self):
        return asdict(self)


def read_text(source):
    if isinstance(source, Path):
        return source.read_text()
    return source


def wire_line(header):
    """Nominal wire load unless the header already sets one."""
    if re.search(r"(?im)^\s*\.param\b.*\bwire_scale\s*=", header):
        return ""
    return ".param wire_scale=1"


def code_nets(code):
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
    return " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(7))


def crossing(volts, current):
    """Node voltage where a net current falling with the voltage passes zero.

    A current that never changes sign pins the node at the end of the sweep that it
    pushes towards.
    """
    volts, current = np.asarray(volts, dtype=float), np.asarray(current, dtype=float)
    if volts.ndim != 1 or volts.shape != current.shape or len(volts) < 2:
        raise ZqError("sweep and current tables differ in length")
    if not np.all(np.isfinite(current)):
        raise ZqError("current table holds a value that is not a number")
    if np.any(np.diff(volts) <= 0):
        raise ZqError("sweep voltages do not rise")
    if current[0] <= 0:
        return float(volts[0])
    if current[-1] >= 0:
        return float(volts[-1])
    index = int(np.argmax(current <= 0))
    v0, v1, i0, i1 = volts[index - 1], volts[index], current[index - 1], current[index]
    return float(v0 + (v1 - v0) * i0 / (i0 - i1))


def pd_nodes(volts, pd_current, vddq, zq_ref_ohm):
    """pd-mode node at every pull-down code, RZQ from vddq against the leg."""
    volts = np.asarray(volts, dtype=float)
    from_ref = (vddq - volts) / zq_ref_ohm
    return [crossing(volts, from_ref - np.asarray(sink)) for sink in pd_current]


def bracket(nodes, ref_v, rising):
    """Code c where the node passes ref_v between c and c+1, or None outside the range."""
    for code in range(len(nodes) - 1):
        low, high = nodes[code], nodes[code + 1]
        if rising and low < ref_v <= high:
            return code
        if not rising and low > ref_v >= high:
            return code
    return None


def nearest(nodes, ref_v, rising):
    """Code whose node lies nearest ref_v, the lower of the two around the crossing on a tie."""
    code = bracket(nodes, ref_v, rising)
    if code is None:
        ends = (0, len(nodes) - 1)
        return min(ends, key=lambda end: abs(nodes[end] - ref_v))
    if abs(nodes[code + 1] - ref_v) < abs(nodes[code] - ref_v):
        return code + 1
    return code


def iv_deck():
    """Every pull-down and pull-up leg at its own code, all on one swept node."""
    legs = ["* pull-down legs, node to vss"]
    for code in range(CODES):
        legs.append(f"Xpd{code} {code_nets(code)} pdn{code} 0 leg_pd")
        legs.append(f"Vpd{code} node pdn{code} 0")
    legs.append("* pull-up legs, vddq to node")
    for code in range(CODES):
        legs.append(f"Xpu{code} {code_nets(code)} pun{code} vddq 0 leg_pu")
        legs.append(f"Vpu{code} pun{code} node 0")
    writes = [f"wrdata zq_iv_{kind}.txt " + " ".join(f"i(v{kind}{code})" for code in range(CODES))
              for kind in ("pd", "pu")]
    return IV_DECK.format(legs="\n".join(legs), writes="\n".join(writes), points=SWEEP_POINTS)


def parse_table(text, kind):
    """Sweep voltages and one current row a code from a wrdata table of the leg sweep."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise ZqError(f"{kind} leg table holds {max(len(lines) - 1, 0)} rows")
    names = [name.lower() for name in lines[0][1:]]
    if names != [f"i(v{kind}{code})" for code in range(CODES)]:
        raise ZqError(f"{kind} leg table columns are not the {CODES} codes in order")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise ZqError(f"{kind} leg table holds a value that is not a number") from error
    if rows.shape[1] != CODES + 1 or not np.all(np.isfinite(rows)):
        raise ZqError(f"{kind} leg table rows are short or not finite")
    return rows[:, 0].tolist(), rows[:, 1:].T.tolist()


def parse_iv(pd_text, pu_text):
    """Sweep voltages and the pull-down and pull-up current tables of the leg sweep."""
    volts, pd_current = parse_table(pd_text, "pd")
    pu_volts, pu_current = parse_table(pu_text, "pu")
    if pu_volts != volts:
        raise ZqError("pull-down and pull-up tables were swept over different voltages")
    return volts, pd_current, pu_current


def bench_deck(pd_code, far_guess=0.0, noise=True, max_step=MAX_STEP, mismatch=True):
    """The comparator bench with its code, first guess, noise run, time step and draws set.

    A run without noise takes KLU, which is faster here but breaks the noise analysis.
    """
    text = BENCH.read_text()
    if not noise:
        text, count = re.subn(r"(?m)^\.option sparse$", ".option klu", text)
        if count != 1:
            raise ZqError("comparator bench has no single .option sparse line")
    for name, value in (("pd_code", pd_code), ("far_guess", f"{far_guess:.6g}"),
                        ("noise_run", 1 if noise else 0), ("max_step", max_step),
                        ("mismatch", 1 if mismatch else 0)):
        text, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value}", text)
        if count != 1:
            raise ZqError(f"comparator bench has no single .param {name}")
    if with_guides(text) != text:
        raise ZqError(f"the step guides of {BENCH.name} do not match its period, cycles and lead; "
                      "rewrite them with python3 -m dqslice.zq --guides")
    return text


def bench_guides(text):
    """Guide lines for the comparator bench's own period, cycles and lead."""
    settings = {}
    for name in ("period", "cycles", "lead"):
        found = re.search(rf"(?m)^\.param {name}=(\S+)$", text)
        if not found:
            raise ZqError(f"comparator bench has no .param {name}")
        settings[name] = float(found.group(1).replace("n", "e-9"))
    period = settings["period"]
    stop = period * (settings["cycles"] + settings["lead"] + 0.5)
    return guide_lines(stop, settings["lead"] * period, period)


def with_guides(text):
    """The comparator bench with its step guides, placed before .control, set for its own timing."""
    block = "\n".join(bench_guides(text)) + "\n"
    if GUIDE_BLOCK.search(text):
        return GUIDE_BLOCK.sub(lambda _: block, text, count=1)
    text, count = re.subn(r"(?m)^\.control$", lambda _: block + "\n.control", text, count=1)
    if count != 1:
        raise ZqError("comparator bench has no .control line")
    return text


def seeded(deck, seed):
    """A deck whose mismatch draws come from seed; the first .option seed in a deck wins."""
    title, _, rest = deck.partition("\n")
    return f"{title}\n.option seed={seed}\n{rest}"


def parse_bench(figures):
    wanted = ("offset_mv", "pre_offset_mv", "preamp_gain", "noise_mv_rms", "up_start", "up_end",
              "ref_v", "far_cross", "draw_in_mv", "draw_ref_mv")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise ZqError(f"comparator bench printed no {', '.join(missing)}")
    return {name: figures[name] for name in wanted}


def sense(result, vdd):
    """True when up rises as the input ramps above ref, False when it falls."""
    start, end = result["up_start"] > vdd / 2, result["up_end"] > vdd / 2
    if start == end:
        raise ZqError("comparator output did not change over the ramp")
    return end


def offset_figure(offsets_mv):
    """Offset at 3 sigma with the mean added, over the seeds."""
    if len(offsets_mv) < 2:
        raise ZqError("offset needs at least two seeds")
    return abs(statistics.fmean(offsets_mv)) + 3 * statistics.stdev(offsets_mv)


def check_codes(pd_code, pu_code):
    """Codes for the check run, code-1 to code+2 of each search, inside the range."""
    pd_list = [code for code in range(pd_code - 1, pd_code + 3) if 0 <= code < CODES]
    pu_list = [code for code in range(pu_code - 1, pu_code + 3) if 0 <= code < CODES]
    return pd_list, pu_list


def guide_lines(stop, lead_end, period=CHECK_PERIOD):
    """A source that drives nothing and whose corners hold the time step short where it must be.

    ngspice takes a short step after every breakpoint, so corners every GUIDE_GAP through
    the GUIDE_SPAN after each rising clock edge keep the step at 1 to 4 ps through the latch
    decision, and corners every GUIDE_LEAD_GAP keep it near 10 ps until lead_end, while the
    step limit elsewhere is MAX_STEP. Longer steps at a decision, or in the first period
    after the operating point, end in a time step too small.
    """
    lead = np.arange(GUIDE_LEAD_GAP, lead_end - 1e-15, GUIDE_LEAD_GAP)
    windows = np.concatenate([rise + np.arange(0.0, GUIDE_SPAN - 1e-15, GUIDE_GAP)
                              for rise in np.arange(period / 2, stop, period)])
    windows = windows[(windows >= lead_end) & (windows < stop)]
    corners = np.unique(np.round(np.concatenate([lead, windows]), 15))
    pairs = ["0 0"] + [f"{corner:.6g} {index % 2}" for index, corner in enumerate(corners, start=1)]
    rows = [" ".join(pairs[start:start + GUIDE_PAIRS_A_LINE]) for start in range(0, len(pairs), GUIDE_PAIRS_A_LINE)]
    lines = [f"+ {row}" for row in rows]
    lines[0] = f"Vguide guide 0 pwl({rows[0]}"
    lines[-1] += ")"
    return ["* time step guides, which drive nothing"] + lines + ["Rguide guide 0 1k"]


def check_deck(pd_codes, pu_codes, pd_hold, vdd, max_step=MAX_STEP):
    """Replica and comparator stepping through the codes, pd mode first, after settling from rest."""
    phases = [("pd", code, 0, 0) for code in pd_codes] + [("pu", pd_hold, code, 1) for code in pu_codes]
    slot = CHECK_PERIOD * CHECK_CYCLES
    sources, prints = [], []
    for bit in range(7):
        for name, pick in (("pd", lambda phase: phase[1]), ("pu", lambda phase: phase[2])):
            levels = [(pick(phase) >> bit) & 1 for phase in phases]
            sources.append(f"V{name}{bit} {name}{bit} 0 {pwl(levels, slot, vdd)}")
    sources.append(f"Vmode mode 0 {pwl([phase[3] for phase in phases], slot, vdd)}")
    for index, (kind, pd_value, pu_value, _) in enumerate(phases):
        code = pd_value if kind == "pd" else pu_value
        at = CHECK_SETTLE + (index + 1) * slot - CHECK_PERIOD / 4
        prints.append(f"meas tran up_{index} find v(up) at={at:.6g}\necho \"zq_check {kind} {code} $&up_{index}\"")
    stop = CHECK_SETTLE + len(phases) * slot
    return CHECK_DECK.format(codes="\n".join(sources + guide_lines(stop, CHECK_SETTLE)),
                             up_load=UP_LOAD,
                             half=CHECK_PERIOD / 2, edge=CLOCK_EDGE,
                             width=CHECK_PERIOD / 2 - CLOCK_EDGE, period=CHECK_PERIOD,
                             stop=stop, step=max_step, prints="\n".join(prints))


def pwl(levels, slot, high):
    """Static level for each slot after the settling time, switched with clock-like edges."""
    points = [f"0 {high if levels[0] else 0}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            edge = CHECK_SETTLE + index * slot
            points.append(f"{edge:.6g} {high if levels[index - 1] else 0} "
                          f"{edge + CLOCK_EDGE:.6g} {high if levels[index] else 0}")
    return f"pwl({' '.join(points)})"


def parse_check(log, pd_codes, pu_codes, vdd):
    decisions = {}
    for match in CHECK.finditer(log):
        try:
            decisions[match.group(1), int(match.group(2))] = float(match.group(3)) > vdd / 2
        except ValueError as error:
            raise ZqError(f"check run printed {match.group(3)!r}") from error
    wanted = [("pd", code) for code in pd_codes] + [("pu", code) for code in pu_codes]
    missing = [key for key in wanted if key not in decisions]
    if missing:
        raise ZqError(f"check run printed no decision for {missing}")
    return decisions


def flips(decisions, kind, codes):
    """Pairs of adjacent codes whose decisions differ."""
    return [(low, high) for low, high in zip(codes, codes[1:])
            if decisions[kind, low] != decisions[kind, high]]


def lane_lines(pd_code, pu_code, prefix="zq"):
    """SPICE lines that place the replica and comparator in the lane deck, in pd mode.

    They use the supply nets vdd_zq and vddq_zq and ground 0, and add their own code
    sources and clock.
    """
    p = prefix
    lines = [f"* ZQ replica and comparator at pd {pd_code}, pu {pu_code}"]
    for name, code in (("pd", pd_code), ("pu", pu_code)):
        for bit in range(7):
            level = "{vdd}" if (code >> bit) & 1 else "0"
            lines.append(f"V{p}_{name}{bit}_src {p}_{name}{bit}_src 0 {level}")
            lines.append(f"R{p}_{name}{bit} {p}_{name}{bit}_src {p}_{name}{bit} 50")
    lines.append(f"R{p}_mode {p}_mode 0 50")
    pd_nets = " ".join(f"{p}_pd{bit}" for bit in range(7))
    pu_nets = " ".join(f"{p}_pu{bit}" for bit in range(7))
    lines += [
        f"R{p}_rzq vddq_zq {p}_pin {{zq_ref_ohm}}",
        f"X{p}_replica {pd_nets} {pu_nets} {p}_mode {p}_pin {p}_cmp_in {p}_ref vdd_zq vddq_zq 0 zq_replica",
        f"C{p}_cmp_in {p}_cmp_in 0 {{0.15f*cap_scale*wire_scale}}",
        f"C{p}_ref {p}_ref 0 {{0.15f*cap_scale*wire_scale}}",
        f"X{p}_cmp {p}_cmp_in {p}_ref {p}_clk {p}_up vdd_zq 0 zq_cmp",
        f"C{p}_up {p}_up 0 {UP_LOAD}",
        f"V{p}_ck {p}_ck_src 0 pulse(0 {{vdd}} {CHECK_PERIOD / 2:.6g} {CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} "
        f"{CHECK_PERIOD / 2 - CLOCK_EDGE:.6g} {CHECK_PERIOD:.6g})",
        f"R{p}_ck {p}_ck_src {p}_ck_in 50",
        f"N{p}_b1p {p}_ck_mid {p}_ck_in vdd_zq vdd_zq pmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7",
        f"N{p}_b1n {p}_ck_mid {p}_ck_in 0 0 nmos_rvt nfin=2 adej=2e-15 asej=2e-15 pdej=2.6e-7 psej=2.6e-7",
        f"N{p}_b2p {p}_clk {p}_ck_mid vdd_zq vdd_zq pmos_rvt nfin=4 nf=2 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7",
        f"N{p}_b2n {p}_clk {p}_ck_mid 0 0 nmos_rvt nfin=4 nf=2 adej=8e-15 asej=8e-15 pdej=10.4e-7 psej=10.4e-7",
    ]
    return lines


def sweep(header, cells, folder, seeds=SEEDS, log=print):
    """Leg tables, the comparator offset over the seeds and a transistor check of the codes.

    Each seed is its own deck with its own .option seed, so the draws are those of seeds 1
    to 16. With no seeds the bench runs once with nominal devices for the comparison
    level, sense and noise, cmp_offset_mv_3sigma is 0 and the empty seeds list says that
    no draws stand behind it.
    """
    header, cells = read_text(header), read_text(cells)
    params = common.header_params(header)
    if "zq_ref_ohm" not in params:
        raise ZqError("corner header sets no zq_ref_ohm")
    for name in ("zq_replica", "zq_cmp", "leg_pd", "leg_pu", "leg_gate"):
        if f".subckt {name} " not in cells.lower():
            raise ZqError(f"cells hold no {name}")
    vdd, vddq, zq_ref_ohm = params["vdd"], params["vddq"], params["zq_ref_ohm"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header + wire_line(header) + "\n")
    (folder / "cells.spice").write_text(cells)

    # sweep every leg at its code
    log(f"zq: sweeping {CODES} pull-down and {CODES} pull-up legs")
    for kind in ("pd", "pu"):
        (folder / f"zq_iv_{kind}.txt").unlink(missing_ok=True)
    spent = spice.run(iv_deck(), folder, name="zq_iv").cpu_s
    log(f"zq: leg sweep took {spent:.1f} CPU s")
    try:
        texts = [(folder / f"zq_iv_{kind}.txt").read_text() for kind in ("pd", "pu")]
    except FileNotFoundError as error:
        raise ZqError("leg sweep wrote no table") from error
    volts, pd_current, pu_current = parse_iv(*texts)
    if abs(volts[-1] - vddq) > 1e-6 or abs(volts[0]) > 1e-9:
        raise ZqError(f"leg sweep ran from {volts[0]:g} to {volts[-1]:g} V, not 0 to vddq")

    # find the comparator offset, one deck a seed, the first also giving noise and sense
    nodes = pd_nodes(volts, pd_current, vddq, zq_ref_ohm)
    ref_nominal = vddq / 2
    pd_code = nearest(nodes, ref_nominal, rising=False)
    seeds = list(seeds)
    found = seed_results(pd_code, seeds, folder, log)
    spent += sum(cpu for _, cpu in found)
    results = [result for result, _ in found]
    draws = [(result["draw_in_mv"], result["draw_ref_mv"]) for result in results]
    if len(set(draws)) != len(draws) or any(a == b for a, b in draws):
        raise ZqError("mismatch draws repeat between seeds or devices")
    offsets = [result["offset_mv"] for result in results]
    if seeds:
        first = results[0]
        offset_3sigma = offset_figure(offsets) if len(offsets) > 1 else math.nan
    else:
        # nominal devices alone give sense, noise and ref, and the offset figure is 0
        figures, cpu = run_seed(pd_code, 0.0, True, None, folder, log)
        spent += cpu
        first = parse_bench(figures)
        log(f"zq: nominal devices, offset {first['offset_mv']:+.3f} mV, no mismatch draws, {cpu:.1f} CPU s")
        results = [first]
        offset_3sigma = 0.0
    up_above = sense(first, vdd)
    if any(sense(result, vdd) != up_above for result in results):
        raise ZqError("comparator sense differs between seeds")
    ref_v = first["ref_v"]

    # pick the codes and print their distance from both ends of the range
    pd_code = nearest(nodes, ref_v, rising=False)
    tables = ZqTables(vddq=vddq, ref_v=ref_v, pd_node_v=nodes,
                      cmp_offset_mv_3sigma=offset_3sigma,
                      cmp_noise_mv_rms=first["noise_mv_rms"], cmp_up_when_input_above_ref=up_above,
                      zq_ref_ohm=zq_ref_ohm, sweep_v=list(volts), pd_current=pd_current,
                      pu_current=pu_current, offsets_mv=offsets, seeds=seeds)
    pu_nodes = tables.pu_node_v(pd_code)
    pu_code = nearest(pu_nodes, ref_v, rising=True)
    log(f"zq: pd code {pd_code} ({pd_code} from 0, {CODES - 1 - pd_code} from {CODES - 1}), "
        f"pu code {pu_code} ({pu_code} from 0, {CODES - 1 - pu_code} from {CODES - 1})")

    # check both codes in one transistor run of replica and comparator
    pd_list, pu_list = check_codes(bracket_or(nodes, ref_v, False, pd_code),
                                   bracket_or(pu_nodes, ref_v, True, pu_code))
    try:
        checked = spice.run(check_deck(pd_list, pu_list, pd_code, vdd), folder, name="zq_check")
    except spice.SpiceError as error:
        log(f"zq: check run failed ({str(error)[:60]}), repeated with a finer step")
        spent += error.cpu_s
        checked = spice.run(check_deck(pd_list, pu_list, pd_code, vdd, RETRY_STEP), folder,
                            name="zq_check_repeat")
    spent += checked.cpu_s
    tables.cpu_s = spent
    log(f"zq: code check took {checked.cpu_s:.1f} CPU s, the ZQ runs {spent:.1f} CPU s in all")
    decisions = parse_check(checked.log, pd_list, pu_list, vdd)
    report = {"pd_code": pd_code, "pu_code": pu_code}
    band = tables.cmp_offset_mv_3sigma
    for kind, codes, table in (("pd", pd_list, nodes), ("pu", pu_list, pu_nodes)):
        found = flips(decisions, kind, codes)
        if not found:
            raise ZqError(f"comparator did not flip over {kind} codes {codes}")
        misses = []
        for code in codes:
            distance_mv = 1e3 * (table[code] - ref_v)
            expected = (distance_mv > 0) == up_above
            note = ""
            if decisions[kind, code] != expected:
                note = ", within the offset" if abs(distance_mv) <= band else ", against the tables"
                if abs(distance_mv) > band:
                    misses.append(code)
            log(f"zq: check {kind} code {code}: node {distance_mv:+.2f} mV from ref, "
                f"up {int(decisions[kind, code])}{note}")
        log(f"zq: {kind} decisions flip between {found} on transistors")
        report[f"{kind}_flips"] = found
        report[f"{kind}_agrees"] = not misses
    tables.report = report
    return tables


def seed_results(pd_code, seeds, folder, log=print, workers=SEED_WORKERS):
    """Bench figures and own CPU seconds of every seed, in the order of seeds.

    The first seed runs alone with the coarse sweep and the noise run, and the others then
    run side by side on `workers` threads, each starting its fine sweep at the first seed's
    crossing. A seed whose run fails after its repeat fails the whole sweep.
    """
    seeds = list(seeds)
    if not seeds:
        return []

    def one(seed, far_guess, noise):
        figures, cpu = run_seed(pd_code, far_guess, noise, seed, folder, log)
        result = parse_bench(figures)
        log(f"zq: seed {seed} offset {result['offset_mv']:+.3f} mV "
            f"(preamp alone {result['pre_offset_mv']:+.3f} mV), {cpu:.1f} CPU s")
        return result, cpu

    first = one(seeds[0], 0.0, True)
    far_guess = first[0]["far_cross"]
    with ThreadPoolExecutor(max(1, workers)) as pool:
        jobs = [pool.submit(one, seed, far_guess, False) for seed in seeds[1:]]
        try:
            rest = [job.result() for job in jobs]
        except BaseException:
            for job in jobs:
                job.cancel()
            raise
    return [first] + rest


def run_seed(pd_code, far_guess, noise, seed, folder, log=print):
    """Figures and own CPU seconds of one seed of the comparator bench.

    A failed run is repeated once on the slower path, and its CPU time is counted too. Seed
    None runs the nominal devices. The repeat takes the coarse sweep, a finer step and the
    sparse solver with its operating point and noise run, which covers a draw that moves the
    crossing outside the fine sweep around the first seed's, a transient operating point that
    fails on the balanced hold latch, and a time step too small at a latch decision.
    """
    drawn = seed is not None
    name = f"zq_cmp_seed{seed}" if drawn else "zq_cmp_nominal"

    def deck(*args):
        text = bench_deck(pd_code, *args, mismatch=drawn)
        return seeded(text, seed) if drawn else text

    try:
        result = spice.run(deck(far_guess, noise), folder, name=name, nice=spice.DRAW_NICE if drawn else 0)
        return result.figures, result.cpu_s
    except spice.SpiceError as error:
        log(f"zq: {name[7:]} failed ({str(error)[:60]}), repeated on the slower path")
        failed = error.cpu_s
    result = spice.run(deck(0.0, True, RETRY_STEP), folder, name=f"{name}_repeat",
                       nice=spice.DRAW_NICE if drawn else 0)
    return result.figures, failed + result.cpu_s


def bracket_or(nodes, ref_v, rising, fallback):
    code = bracket(nodes, ref_v, rising)
    return fallback if code is None else code


def figures(tables):
    """Printed figures of a sweep."""
    report = tables.report
    out = {
        "zq_pd_code": report["pd_code"], "zq_pu_code": report["pu_code"],
        "zq_pd_code_to_top": CODES - 1 - report["pd_code"], "zq_pu_code_to_top": CODES - 1 - report["pu_code"],
        "zq_pd_check_agrees": int(report["pd_agrees"]), "zq_pu_check_agrees": int(report["pu_agrees"]),
        "zq_ref_v": tables.ref_v,
        "zq_cmp_offset_mv_mean": statistics.fmean(tables.offsets_mv) if tables.offsets_mv else 0.0,
        "zq_cmp_offset_mv_sigma": statistics.stdev(tables.offsets_mv) if len(tables.offsets_mv) > 1 else math.nan,
        "zq_cmp_offset_mv_3sigma": tables.cmp_offset_mv_3sigma,
        "zq_cmp_offset_seeds": len(tables.seeds),
        "zq_cmp_noise_mv_rms": tables.cmp_noise_mv_rms,
        "zq_cmp_up_when_input_above_ref": int(tables.cmp_up_when_input_above_ref),
        "zq_cpu_s": tables.cpu_s,
    }
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="ZQ leg tables, comparator offset and code check.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="mismatch seeds, from 1")
    parser.add_argument("--guides", action="store_true",
                        help=f"rewrite the step guides of {BENCH.name} for its timing and stop")
    args = parser.parse_args(argv)
    if args.guides:
        BENCH.write_text(with_guides(BENCH.read_text()))
        print(f"zq: wrote the step guides of {BENCH}")
        return 0

    # take the corner from signoff when it hands one over
    handed = spice.corner_from_env()
    if handed:
        header, cells = handed
    else:
        header, cells = spice.header_text(args.corner), spice.cells_text()
    folder = args.folder or spice.ROOT / "build" / "zq" / args.corner
    tables = sweep(header, cells, folder, seeds=list(range(1, args.seeds + 1)))
    for key, value in figures(tables).items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
