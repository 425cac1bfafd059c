"""Transistor lane run"""

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import blocks, channel, drift, impedance, logic, logicbench, measure, spice, stimulus
from .common import (BITS_PER_BURST, DRAM_EDGE, PARENTS, QCLK_PERIOD, SER4_LATENCY,  # noqa: F401
                   SOURCE_EDGE, STROBE_PERIOD, SUPPLY_RAMP, UI, WIRE_FF_PER_UM, Codes, Timeline,
                   bits_of, ctle_lines, header_params, wire)

SUPPLY_NODES = [
    ("tx", "vdd_tx", "vdd"), ("drv", "vdd_drv", "vdd"),
    ("drvq", "vddq_drv", "vddq"), ("odts", "vdd_odts", "vdd"),
    ("stb", "vdd_stb", "vdd"), ("rx", "vdd_rx", "vdd"), ("refd", "vdd_ref", "vdd"),
    ("refq", "vddq_ref", "vddq"), ("ret", "vdd_ret", "vdd"), ("eq", "vdd_eq", "vdd"),
]
OTHER_SAMPLERS_PER_CLOCK = 7

# bench clock as tanh of a sine, 20 to 80 % in 20 ps as SOURCE_EDGE
CLOCK_SHARPNESS = 2 * math.log(2) / (2 * math.pi * 20.0 / QCLK_PERIOD)


def prbs7_bits(count, start_state=0x7F, skip=0):
    """Plain PRBS7 (x^7 + x^6 + 1) for the aggressors."""
    state = start_state
    out = []
    for _ in range(count + skip):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return out[skip:]


@dataclass
class Stimulus:
    """Bits and nibbles of one run."""

    nibbles: list            # write nibbles, d0 first, one per qclk period
    read_bits: list          # bits the bench DRAM returns
    aggressor1: list
    aggressor2: list


@dataclass
class Options:
    wire_scale: float = 1.0
    divider_state: int | None = None   # force the retimer's divider through .ic
    ser4_latency: float = SER4_LATENCY
    write_arrival: float = 980.0       # nibble launch to bit 0's DRAM sampling instant at tt, see write_check
    divider_nodes: tuple = ("xret.div_e", "xret.div_o")
    sample_after: float = 60.0         # rclk rising edge to the logic's capture, ps
    alignment: tuple | None = None     # (slip, word offset) to hold instead of searching
    max_step: float = 3.0              # ps; 4 ps took 1.2 mV off the full run's pad eye at tt
    write: bool = True
    smooth_clocks: bool = True         # quarter-rate phases without corners


class Deck:
    def __init__(self, params, timeline, stim, codes, options):
        self.p = params
        self.t = timeline
        self.stim = stim
        self.codes = codes
        self.options = options
        self.lines = []

    def add(self, *lines):
        self.lines.extend(lines)

    def source(self, name, node, pwl, ohms=50):
        self.add(stimulus.wrap(f"Vs_{name} {node}_src 0 {pwl}"),
                 f"Rs_{name} {node}_src {node} {ohms}")

    def level(self, name, node, times, levels, high):
        pwl = stimulus.pwl_levels(np.array(times, dtype=float), levels, SOURCE_EDGE, 0.0, high,
                                  self.t.stop)
        self.source(name, node, pwl)

    def code(self, prefix, value, width):
        for k, bit in enumerate(bits_of(value, width)):
            self.add(f"V{prefix}{k}_src {prefix}{k}_src 0 {self.p['vdd'] if bit else 0}",
                     f"R{prefix}{k} {prefix}{k}_src {prefix}{k} 50")

    def supplies(self):
        # ramp every supply from 0 V and start the transient from rest (uic), because the
        # latches and samplers of the lane give no operating point to start from
        self.add("", "* supplies, one source a group for the energy terms")
        for name, node, value in SUPPLY_NODES:
            self.add(f"V{name} {node} 0 PWL(0 0 {SUPPLY_RAMP:.0f}p {{{value}}})")

    def transmit(self):
        vdd, t = self.p["vdd"], self.t
        self.add("", "* quarter-rate phases from the bench")
        for k in range(4):
            rise = QCLK_PERIOD / 2 + k * UI
            # Each PWL corner is a breakpoint, after which ngspice restarts at a tenth of the
            # step, and the four clocks held half the corners of the deck.
            if self.options.smooth_clocks:
                self.add(f"Bs_ck{k} ck_in{k}_src 0 V={vdd / 2:g}*(1+tanh({CLOCK_SHARPNESS:.5f}"
                         f"*sin(2*pi*(time-{rise:g}p)/{QCLK_PERIOD:g}p)))",
                         f"Rs_ck{k} ck_in{k}_src ck_in{k} 50")
            else:
                pwl = stimulus.clock_pwl(rise, QCLK_PERIOD, SOURCE_EDGE, 0.0, vdd, t.stop)
                self.source(f"ck{k}", f"ck_in{k}", pwl)
        self.add("Xqclk ck_in0 ck_in1 ck_in2 ck_in3 ck0 ck1 ck2 ck3 ckb0 ckb1 ckb2 ckb3 "
                 "vdd_tx 0 qclk_buf")
        for k in range(4):
            self.add(wire(f"wck{k}", f"ck{k}", 50), wire(f"wckb{k}", f"ckb{k}", 50))

        self.add("", "* write nibbles from the gearbox")
        launch = [t.nibble_launch + QCLK_PERIOD * n for n in range(len(self.stim.nibbles))]
        for bit in range(4):
            times = [0.0] + launch + [launch[-1] + QCLK_PERIOD]
            levels = [0] + [(nibble >> bit) & 1 for nibble in self.stim.nibbles] + [0]
            self.level(f"d{bit}", f"d{bit}", times, levels, vdd)
        self.add("Xser d0 d1 d2 d3 ck0 ck1 ck2 ck3 ckb0 ckb1 ckb2 ckb3 dout vdd_tx 0 ser4")

        self.add("", "* driver, off after the write, then the read termination")
        self.level("oe", "oe", [0.0, t.oe_fall], [1 if self.options.write else 0, 0], vdd)
        self.code("pu", self.codes.pu, 7)
        self.code("pd", self.codes.pd, 7)
        pu = " ".join(f"pu{k}" for k in range(7))
        pd = " ".join(f"pd{k}" for k in range(7))
        self.add("Vsense_dq dq_pad dq_drv 0",
                 f"Xdrv dout oe odt_en {pu} {pd} dq_drv vdd_drv vddq_drv 0 lvstl_drv")

    def termination(self):
        vdd, t = self.p["vdd"], self.t
        pd = " ".join(f"pd{k}" for k in range(7))
        self.add("", "* terminations, on for the read, the DQ pad's in the driver")
        self.level("odt", "odt_en", [0.0, t.odt_rise], [0, 1], vdd)
        for name, pad in (("rdqs_t", "rdqs_t_pad"), ("rdqs_c", "rdqs_c_pad")):
            self.add(f"Vsense_{name} {pad} {name}_odt 0",
                     f"Xodt_{name} odt_en {pd} {name}_odt vdd_odts 0 odt")

    def receiver(self):
        self.add("", "* pad wiring, equaliser and samplers")
        self.add(wire("wpad", "dq_pad", 25), wire("wvref", "vref", 15))
        self.code("vc", self.codes.vref, 7)
        vc = " ".join(f"vc{k}" for k in range(7))
        self.add(f"Xvref {vc} vref vdd_ref vddq_ref 0 vref_dac")

        # the equaliser is enabled with the read termination, so it settles in the preamble
        self.code("eq_boost", self.codes.boost, 2)
        self.add(*ctle_lines("eq_", "dq_pad", "vref", "outp", "outn", "odt_en", vdd_node="vdd_eq"))
        self.add("Xsample_e outp outn clk_e q_e qb_e vdd_rx 0 sampler",
                 "Xsample_o outp outn clk_o q_o qb_o vdd_rx 0 sampler")

        self.add("", "* clock inputs of the byte's other fourteen samplers")
        for phase in ("e", "o"):
            self.add(f"Xclock_load_{phase} clk_{phase} vdd_stb 0 sampler_clock_load "
                     f"copies={OTHER_SAMPLERS_PER_CLOCK}")

    def strobe(self):
        vdd, t = self.p["vdd"], self.t
        self.add("", "* strobe path")
        self.level("rd_en", "rd_en", [0.0, t.rd_en_rise, t.rd_en_fall], [0, 1, 0], vdd)
        self.add(wire("wrdqs_t", "rdqs_t_pad", 25), wire("wrdqs_c", "rdqs_c_pad", 25))
        self.add("Xrx rdqs_t_pad rdqs_c_pad rd_en dqs_clk vdd_stb 0 dqs_rx")
        coarse, fine = divmod(self.codes.delay, 16)
        self.code("cs", coarse, 4)
        self.code("fs", fine, 4)
        self.code("dsgn", int(self.codes.dcc < 0), 1)
        self.code("dm", abs(self.codes.dcc), 5)
        self.add("Xcoarse dqs_clk cs0 cs1 cs2 cs3 dly_coarse vdd_stb 0 dly_coarse",
                 "Xfine dly_coarse fs0 fs1 fs2 fs3 dly_fine vdd_stb 0 dly_fine",
                 "Xdcc dly_fine dsgn0 dm0 dm1 dm2 dm3 dm4 dcc_out vdd_stb 0 dcc",
                 "Xbuf dcc_out clk_e clk_o vdd_stb 0 dqs_buf",
                 *(f"Cw_{node} {node} 0 {{0.15f*cap_scale*wire_scale}}"
                   for node in ("dqs_clk", "dly_coarse", "dly_fine", "dcc_out")),
                 wire("wspine_e", "clk_e", 120), wire("wspine_o", "clk_o", 120))

    def retimer(self):
        self.add("", "* retimer and the logic edge")
        self.add("Xret q_e q_o clk_e clk_o rd_en rdata0 rdata1 rdata2 rdata3 rclk vdd_ret 0 retimer")
        for node in ("rdata0", "rdata1", "rdata2", "rdata3", "rclk"):
            self.add(wire(f"w{node}", node, 40), f"Cflop_{node} {node} 0 2f")

    def bench(self):
        vddq, t = self.p["vddq"], self.t
        self.add("", "* channel, pads and bench DRAM, nominal at every corner")
        self.add(".include channel.spice",
                 "Xchannel ag1_c dq_pad ag2_c ag1_d dram_pad ag2_d channel",
                 "Xchannel_t rdqs_t_pad rdqs_t_dram channel_single",
                 "Xchannel_c rdqs_c_pad rdqs_c_dram channel_single")
        for pad in ("dq_pad", "dram_pad", "ag1_c", "ag1_d", "ag2_c", "ag2_d", "rdqs_t_pad",
                    "rdqs_t_dram", "rdqs_c_pad", "rdqs_c_dram"):
            self.add(f"Cpad_{pad} {pad} 0 200f")

        # DRAM data: terminate the write, then drive the read burst
        dram = stimulus.pwl_bits(self.stim.read_bits, t.read_start, UI, DRAM_EDGE, 0.0, vddq,
                                 t.stop)
        self.source("dram", "dram_pad", dram, ohms=40)

        # strobe: static preamble, two toggles, burst, postamble
        for name in ("t", "c"):
            times, levels = strobe_levels(t, complement=(name == "c"))
            pwl = stimulus.pwl_levels(np.array(times), levels, DRAM_EDGE, 0.0, vddq, t.stop)
            self.source(f"rdqs_{name}", f"rdqs_{name}_dram", pwl, ohms=40)

        # aggressors: driven from the near end on the write, the far end on the read
        for index, bits in ((1, self.stim.aggressor1), (2, self.stim.aggressor2)):
            write_bits = bits[:len(self.stim.nibbles) * 4]
            start = t.nibble_launch + self.options.ser4_latency
            near = stimulus.pwl_bits(write_bits, start, UI, DRAM_EDGE, 0.0, vddq, t.stop)
            far = stimulus.pwl_bits(bits[:t.burst_bits], t.read_start, UI, DRAM_EDGE, 0.0, vddq,
                                    t.stop)
            self.source(f"ag{index}c", f"ag{index}_c", near, ohms=40)
            self.source(f"ag{index}d", f"ag{index}_d", far, ohms=40)

    def control(self, saves, data_file):
        t = self.t
        ics = ""
        if self.options.divider_state is not None:
            if not self.options.divider_nodes:
                raise ValueError("no divider nodes to set")
            values = []
            for index, node in enumerate(self.options.divider_nodes):
                high = (self.options.divider_state >> index) & 1
                values.append(f"v({node})={self.p['vdd'] if high else 0}")
            ics = ".ic " + " ".join(values)
        step = self.options.max_step
        self.add("", ics, f".tran {step:g}p {t.stop:.0f}p 0 {step:g}p uic",
                 ".control",
                 "save " + " ".join(saves),
                 "run",
                 "rusage all",
                 "set wr_vecnames",
                 "set wr_singlescale",
                 f"wrdata {data_file} " + " ".join(saves),
                 ".endc",
                 ".end")

    def text(self, saves, data_file):
        self.lines = ["dq lane", ".include header.spice", ".include cells.spice",
                      ".include parents.spice", f".param wire_scale={self.options.wire_scale}"]
        self.supplies()
        self.transmit()
        self.termination()
        self.receiver()
        self.strobe()
        self.retimer()
        # the ZQ replica and comparator are not in the transient: they sit on supplies of
        # their own, touch no net of the data path and are judged by the blocks bench
        self.bench()
        self.control(saves, data_file)
        return "\n".join(self.lines) + "\n"



def strobe_levels(t, complement=False):
    """Read strobe from the bench DRAM: idle at 0 V, static preamble, toggles, postamble.

    The true pad rises at toggle_start and at every second UI after, so the read data,
    which starts at read_start, is edge-aligned with it. The strobe goes on toggling for
    the postamble cycles after the burst and then rests with the true pad low until the
    static postamble ends, after rd_en has fallen.
    """
    times, levels = [0.0], [0]
    if complement:
        times.append(t.preamble_start)
        levels.append(1)
    edge = t.toggle_start
    high = True
    while edge < t.toggle_end:
        times.append(edge - DRAM_EDGE / 2)
        levels.append(int(high != complement))
        high = not high
        edge += STROBE_PERIOD / 2
    if levels[-1] != int(complement):
        times.append(edge - DRAM_EDGE / 2)
        levels.append(int(complement))
    if complement:
        times.append(t.strobe_idle)
        levels.append(0)
    return times, levels


# Run and measure

SUPPLIES = {
    # term: (source, supply parameter)
    "write": [("vtx", "vdd"), ("vdrv", "vdd"), ("vdrvq", "vddq")],
    "dq_termination": [],
    "rdqs_termination": [("vodts", "vdd")],
    "strobe": [("vstb", "vdd")],
    "equaliser": [("veq", "vdd")],
    "rest": [("vrx", "vdd"), ("vrefd", "vdd"), ("vrefq", "vddq"), ("vret", "vdd")],
}
SENSES = {"dq_termination": ["dq"], "rdqs_termination": ["rdqs_t", "rdqs_c"]}
PADS = {"dq": "dq_pad", "rdqs_t": "rdqs_t_pad", "rdqs_c": "rdqs_c_pad"}


def saved_vectors():
    vectors = ["v(dq_pad)", "v(outp)", "v(outn)", "v(dram_pad)", "v(rclk)", "v(clk_e)", "v(rdqs_t_pad)",
               "v(rdqs_c_pad)"] + [f"v(rdata{k})" for k in range(4)]
    vectors += [f"i({name})" for sources in SUPPLIES.values() for name, _ in sources]
    vectors += [f"i(vsense_{name})" for names in SENSES.values() for name in names]
    return vectors


def parents_text():
    return "".join((spice.CIRCUITS / f"{name}.sp").read_text() + "\n" for name in PARENTS)


def write_check(waves, timeline, sent_words, params, arrival):
    """Write burst decided at the bench DRAM pad at a fixed VREF and fixed instants.

    The DRAM's VREF is VDDQ/4, the middle of the LVSTL swing into 40 ohm, and bit k is
    taken at write_start + arrival + k UI. The arrival is the write latency from the
    serialiser through the trace, taken from the pulse run of the corner (nibble launch
    to the start of an isolated bit at the DRAM pad), plus half a UI. It never follows
    the data of this run. The eye at its best phase is measured too, with its offset
    from the fixed point.
    """
    bits = [(word >> k) & 1 for word in sent_words for k in range(16)]
    time, pad = waves["time"], waves["v(dram_pad)"]
    first = (timeline.write_start + arrival) * 1e-12
    threshold = params["vddq"] / 4
    point = measure.fixed_point(time, pad, first, bits, threshold)
    centres = first + np.arange(len(bits)) * measure.UI
    decided = measure.decide(measure.sample(time, pad, centres), threshold)
    words = [int(sum(int(b) << k for k, b in enumerate(decided[16 * w:16 * w + 16])))
             for w in range(len(sent_words))]
    errors, count = measure.word_errors(sent_words, words)
    start = measure.find_start(time, pad, bits, first - measure.UI, first + measure.UI,
                               step=1e-12)
    eye = measure.fold_eye(time, pad, start, bits)
    return errors, count, point, eye, (start + eye.phase_ui * measure.UI - first) / measure.UI


def read_nibbles(waves, timeline, vdd, sample_after):
    """Nibbles at the logic edge, taken sample_after each rising edge of rclk."""
    time = waves["time"]
    edges = measure.rising_edges(time, waves["v(rclk)"], vdd / 2,
                                 after=timeline.rd_en_rise * 1e-12)
    edges = edges[edges + sample_after < time[-1]]
    nibbles = []
    for edge in edges:
        bits = [int(measure.sample(time, waves[f"v(rdata{k})"], [edge + sample_after])[0] > vdd / 2)
                for k in range(4)]
        nibbles.append(sum(bit << k for k, bit in enumerate(bits)))
    return nibbles


def energy_terms(waves, params, begin, end, termination_on):
    """Energy of each term over the window, from the supplies and the pad senses.

    The DQ pad current flows through the driver, which takes it from vddq in the write,
    so the DQ sense counts only from termination_on, when odt_en rises.
    """
    time = waves["time"]
    terms = {}
    for term, sources in SUPPLIES.items():
        total = 0.0
        for name, supply in sources:
            voltage = np.full(time.shape, params[supply])
            total += measure.supply_energy(time, voltage, -waves[f"i({name})"], begin, end)
        for name in SENSES.get(term, []):
            start = max(begin, termination_on) if name == "dq" else begin
            total += measure.supply_energy(time, waves[f"v({PADS[name]})"],
                                           waves[f"i(vsense_{name})"], start, end)
        terms[term] = total
    return terms


def sampling_instants(waves, timeline, vdd, read_start, aperture_ps, settled=8):
    """Where clk_e's rising edges plus the sampler aperture fall in the read bits, in UI.

    The first edge of the burst is set against the mean of the last `settled` edges, which
    shows how far the strobe path drifts from the end of the preamble to its settled state.
    """
    time = waves["time"]
    begin = read_start - measure.UI / 2
    end = read_start + (timeline.burst_bits + 0.5) * measure.UI
    edges = measure.rising_edges(time, waves["v(clk_e)"], vdd / 2)
    edges = edges[(edges > begin) & (edges < end)]
    if edges.size < settled + 1:
        raise measure.MeasureError(f"only {edges.size} clk_e edges in the read burst")
    instants = edges + aperture_ps * 1e-12
    phases = (instants - read_start) / measure.UI
    phases = phases - np.floor(phases)
    settled_phase = float(np.mean(phases[-settled:]))
    return {"sampling_phase_first_ui": float(phases[0]),
            "sampling_phase_settled_ui": settled_phase,
            "sampling_drift_ps": float((phases[0] - settled_phase) * measure.UI * 1e12)}


def run(header_text, cells_text, folder, codes, options=None, timeline=None, link=None,
        aperture_ps=None, log=print):
    """One lane run at the corner of header_text with the given codes; returns its figures."""
    options = options or Options()
    timeline = timeline or Timeline()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = header_params(header_text)
    log(f"lane: codes pu {codes.pu}, pd {codes.pd}, vref {codes.vref}, delay {codes.delay}, "
        f"duty trim {codes.dcc}")

    # write burst from the logic
    log("lane: PRBS7 words and nibbles from the logic")
    burst = logic.write_burst(words=timeline.burst_bits // 16)
    nibbles = [0] * timeline.lead_nibbles + list(burst.nibbles) + [0] * timeline.tail_nibbles
    sent_bits = [(word >> k) & 1 for word in burst.words for k in range(16)]
    stim = Stimulus(nibbles=nibbles, read_bits=sent_bits,
                    aggressor1=prbs7_bits(len(nibbles) * 4, skip=37),
                    aggressor2=prbs7_bits(len(nibbles) * 4, skip=81))

    # build and run the deck
    (folder / "sent_bits.txt").write_text(" ".join(str(bit) for bit in sent_bits) + "\n")
    (folder / "header.spice").write_text(header_text)
    # the six identical legs of each bank of the driver and terminations run as one leg
    # with every element multiplied, which carries the same currents and charges
    merged, count = impedance.merged_legs(cells_text + "\n" + parents_text())
    log(f"lane: {count} parallel legs merged")
    (folder / "cells.spice").write_text(merged)
    (folder / "parents.spice").write_text("* the parents are in cells.spice, with their parallel legs merged\n")
    (folder / "channel.spice").write_text(channel.netlist())
    vectors = saved_vectors()
    deck = Deck(params, timeline, stim, codes, options).text(vectors, "lane.dat")
    log(f"lane: transient of {timeline.stop / 1000:.1f} ns")
    result = spice.run(deck, folder, name="lane", repeat_steps=spice.finer_steps(deck), log=log)
    cpu = result.cpu_s
    log(f"lane: transient took {cpu:.1f} CPU s")
    counts = transient_counts(result.log)
    log(f"lane: {counts['transient_timepoints']} time points, "
        f"{counts['transient_rejected']} rejected, {counts['transient_iterations']} iterations")
    waves = measure.read_wrdata(folder / "lane.dat", vectors)

    # write: sampled at the DRAM pad
    figures = {}
    write_errors, write_bits, point, write_eye, offset = write_check(
        waves, timeline, burst.words, params, options.write_arrival)
    figures["write_errors"] = write_errors
    figures["write_margin_mv"] = point.voltage_margin * 1e3
    figures["write_margin_early_ui"] = point.early_ui
    figures["write_margin_late_ui"] = point.late_ui
    figures["write_eye_height_mv"] = write_eye.height * 1e3
    figures["write_best_phase_offset_ui"] = offset

    # read: nibbles through the logic, word to word
    nibbles = read_nibbles(waves, timeline, params["vdd"], options.sample_after * 1e-12)
    if options.alignment is None:
        alignment = logic.find_slip(nibbles, burst.words)
    else:
        # a fixed alignment shows that the read lands the same way every time
        slip, offset = options.alignment
        result = logic.read_check(nibbles, slip, burst.words, offset)
        alignment = logic.Alignment(slip, offset, result.errors, result.bits)
    figures["read_errors"] = alignment.errors
    figures["read_slip"] = alignment.slip
    figures["read_word_offset"] = alignment.offset
    figures["prbs_errors"] = write_errors + alignment.errors
    figures["prbs_bits"] = write_bits + alignment.bits

    # read eye at the receiver pad
    read_start = measure.find_start(waves["time"], waves["v(dq_pad)"], sent_bits,
                                    timeline.read_start * 1e-12,
                                    (timeline.read_start + 1000) * 1e-12)
    eye = measure.fold_eye(waves["time"], waves["v(dq_pad)"], read_start, sent_bits)
    figures["eye_height_mv"] = eye.height * 1e3
    figures["eye_width_ui"] = eye.width_ui
    figures["eye_phase_ui"] = eye.phase_ui

    # read eye at the equaliser's output, where the samplers decide
    output = waves["v(outp)"] - waves["v(outn)"]
    output_start = measure.find_start(waves["time"], output, sent_bits, timeline.read_start * 1e-12,
                                      (timeline.read_start + 1000) * 1e-12)
    output_eye = measure.fold_eye(waves["time"], output, output_start, sent_bits)
    figures["ctle_eye_height_mv"] = output_eye.height * 1e3
    figures["ctle_eye_width_ui"] = output_eye.width_ui
    figures["ctle_delay_ps"] = (output_start - read_start) * 1e12

    # trained sampling instant in the output eye, and its drift over the burst
    if aperture_ps is not None:
        figures.update(sampling_instants(waves, timeline, params["vdd"], output_start, aperture_ps))

    # the model's eye on the same pattern and aggressor phases, at the equaliser's output
    if link is not None:
        gain = link.ctle["dc_gain"] if link.ctle is not None else 1.0
        model_mv = gain * link.lane_eye_mv(sent_bits, stim.aggressor1[:timeline.burst_bits],
                                           stim.aggressor2[:timeline.burst_bits])
        figures["model_eye_height_mv"] = model_mv
        figures["model_eye_error_pct"] = abs(model_mv - output_eye.height * 1e3) / (output_eye.height * 1e3) * 100

    # energy over both bursts
    terms = energy_terms(waves, params, timeline.write_start * 1e-12, timeline.rd_en_fall * 1e-12,
                         timeline.odt_rise * 1e-12)
    bits = 2 * timeline.burst_bits
    for term, energy in terms.items():
        figures[f"energy_{term}_pj_per_bit"] = measure.pj_per_bit(energy, bits)
    figures["energy_pj_per_bit"] = measure.pj_per_bit(sum(terms.values()), bits)

    figures.update({f"code_{key}": value for key, value in
                    (("pu", codes.pu), ("pd", codes.pd), ("vref", codes.vref),
                     ("delay", codes.delay), ("dcc", codes.dcc), ("boost", codes.boost))})
    figures["simulated_bits"] = bits
    figures["cpu_s_per_bit"] = cpu / bits
    figures.update(counts)
    return figures


TRANSIENT_COUNTS = {"transient_timepoints": "Transient timepoints",
                    "transient_rejected": "Rejected timepoints",
                    "transient_iterations": "Transient iterations"}


def transient_counts(log):
    """Time points, rejected points and Newton iterations from the log's rusage listing."""
    counts = {}
    for key, label in TRANSIENT_COUNTS.items():
        match = re.search(rf"^{label} = (\d+)\s*$", log, flags=re.MULTILINE)
        if match is None:
            raise measure.MeasureError(f"ngspice log gives no '{label}'")
        counts[key] = int(match.group(1))
    return counts


def with_wire_scale(header, scale):
    """The corner header with wire_scale set, so that every block run and the lane take it."""
    if not scale > 0:
        raise ValueError(f"wire scale {scale} is not positive")
    if re.search(r"(?im)^\s*\.param\s+wire_scale\s*=", header):
        raise ValueError("the corner header sets wire_scale already")
    return header.rstrip("\n") + f"\n.param wire_scale={scale:g}\n"


def drift_proof(header_text, cells_text, folder, temp_c, words, log=print):
    """The lane with the die moved to temp_c after training, on the trained codes and on the updated ones.

    The nominal part is trained on the model at the corner's own point, then the logic follows
    the temperature to temp_c in steps of a degree with an update after each. ZQ is run again
    on transistors at temp_c, as the timer does in mission. Both lanes run at temp_c, side by
    side, and each is compared with the model moved there.
    """
    folder = Path(folder)
    found = blocks.characterise(header_text, cells_text, folder / "blocks", log=log, mismatch=False,
                                drift_runs=True)
    blocks.print_figures(found.figures)
    link = found.link
    own_temp, own_vdd, _ = link.condition
    direction = 1 if temp_c > own_temp else -1
    temps = [own_temp + direction * step for step in range(int(round(abs(temp_c - own_temp))) + 1)]
    log(f"lane: crossing from {own_temp:g} to {temp_c:g} C on the model in {len(temps) - 1} updates")
    crossing = logicbench.crossing(found.model_path, folder / "crossing", blocks.LOGIC_SEED, temps=temps)
    last = crossing.steps[-1]
    rerun = drift.zq_rerun(header_text, cells_text, folder / "zq_moved", (temp_c, own_vdd), log)
    moved_header = drift.moved_header(header_text, temp_c=temp_c)
    runs = {"trained": (found.codes, link.moved(temp_c, zq_rerun=False)),
            "updated": (Codes(rerun.pu_code, rerun.pd_code, last.vref_codes[blocks.LANE_BIT], last.delay_code,
                              last.trim_code), link.moved(temp_c, zq_rerun=True))}

    def one(name):
        codes, moved = runs[name]
        options = Options(write_arrival=link.write_latency_ps + UI / 2)
        return run(moved_header, cells_text, folder / f"lane_{name}", codes, options,
                   timeline=Timeline(burst_bits=16 * words), link=moved, aperture_ps=link.aperture_ps,
                   log=lambda text: log(f"[{name}] {text}"))

    with ThreadPoolExecutor(2) as pool:
        results = dict(zip(runs, pool.map(one, runs)))
    for failure in crossing.check_failures:
        log(f"lane: the crossing misses a check of the logic bench: {failure}")
    figures = {"drift_temp_c": temp_c, "drift_updates": len(crossing.steps),
               "drift_track_lost": sum(int(step.track_lost) for step in crossing.steps),
               "drift_check_failures": len(crossing.check_failures)}
    for name, result in results.items():
        figures.update({f"{name}_{key}": value for key, value in result.items()})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the transistor lane at one corner.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()),
                        help="corner when not run by signoff")
    parser.add_argument("--wire-scale", type=float, default=1.0,
                        help="scale of every wire load, in the block runs and the lane alike")
    parser.add_argument("--mismatch", action="store_true",
                        help="run the blocks' mismatch draws and judge the margin rows, as the blocks bench does")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--words", type=int, default=BITS_PER_BURST // 16,
                        help="16-bit words in each burst")
    parser.add_argument("--full-sweep", action="store_true",
                        help="without --mismatch, measure the strobe delay at every code (the delay step row)")
    parser.add_argument("--codes", help="pu,pd,vref,delay,dcc to skip the blocks bench while working")
    parser.add_argument("--drift-temp", type=float,
                        help="train at the corner, then run the lane with the die at this temperature on the "
                             "trained codes and on the codes after the updates")
    parser.add_argument("--divider-check", action="store_true",
                        help="run twice with the retimer divider forced into each state")
    args = parser.parse_args(argv)
    corner, header_text, cells_text, folder = blocks.corner_inputs(args.corner)
    header_text = with_wire_scale(header_text, args.wire_scale)
    folder = args.folder or folder or spice.ROOT / "build" / "lane" / corner
    print(f"lane: corner {corner}, wire_scale {args.wire_scale:g}, run in {folder}", flush=True)

    def log(text):
        print(text, flush=True)

    if args.drift_temp is not None:
        try:
            figures = drift_proof(header_text, cells_text, folder, args.drift_temp, args.words, log)
        except (spice.SpiceError, measure.MeasureError, logic.LogicError, RuntimeError, ValueError) as error:
            print(f"lane: failed: {error}", flush=True)
            return 1
        for key, value in figures.items():
            print(f"{key} = {value:.6g}", flush=True)
        (folder / "drift.json").write_text(json.dumps(dict(figures, corner=corner), indent=1) + "\n")
        return 0

    # codes found by the logic on the model, unless given by hand
    link, aperture = None, None
    try:
        if args.codes:
            codes = Codes(*(int(value) for value in args.codes.split(",")))
        else:
            # the lane's transistors are nominal, so the nominal part's codes serve it
            found = blocks.characterise(header_text, cells_text, folder / "blocks", log=log,
                                        mismatch=args.mismatch, full_sweep=args.full_sweep)
            blocks.print_figures(found.figures)
            codes, link = found.codes, found.link
            aperture = found.link.aperture_ps
    except (spice.SpiceError, RuntimeError, ValueError) as error:
        print(f"lane: failed: {error}", flush=True)
        return 1

    states = [0, 3] if args.divider_check else [None]
    alignment = None
    for state in states:
        options = Options(wire_scale=args.wire_scale, divider_state=state, alignment=alignment)
        if link is not None:
            options.write_arrival = link.write_latency_ps + UI / 2
        run_folder = folder / ("lane" if state is None else f"divider{state}")
        try:
            figures = run(header_text, cells_text, run_folder, codes, options,
                          timeline=Timeline(burst_bits=16 * args.words), link=link,
                          aperture_ps=aperture, log=log)
        except (spice.SpiceError, measure.MeasureError, logic.LogicError, ValueError) as error:
            print(f"lane: failed: {error}", flush=True)
            return 1
        if state is not None:
            alignment = (int(figures["read_slip"]), int(figures["read_word_offset"]))
            print(f"lane: divider state {state}", flush=True)
        for key, value in figures.items():
            print(f"{key} = {value:.6g}", flush=True)
        (run_folder / "figures.json").write_text(
            json.dumps(dict(figures, corner=corner), indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
