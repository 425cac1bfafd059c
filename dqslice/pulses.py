"""Transistor pulse responses of the read and write paths"""

import argparse
import json
import sys
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from . import channel, common, impedance, measure, spice, stimulus
from .model import Pulses

UI = common.UI
QCLK_PERIOD = common.QCLK_PERIOD
STROBE_PERIOD = common.STROBE_PERIOD
SOURCE_EDGE = common.SOURCE_EDGE
DRAM_EDGE = common.DRAM_EDGE
SUPPLY_RAMP = common.SUPPLY_RAMP
SER4_LATENCY = common.SER4_LATENCY
DT_PS = 1.0
MAX_STEP_PS = 2.0                 # pulse run, read and write copies
LOAD_STEP_PS = 1.0
PAD_FF = 200.0
PAD_WIRE_UM = 25.0
VREF_WIRE_UM = 15.0
SPINE_UM = 120.0

# quiet level tolerance before the first event, and the least victim peak, V
QUIET_V = 0.5e-3
MIN_PULSE_V = 0.02


@dataclass
class Timing:
    """Event times of the pulse run, in ps.

    Each copy settles from power-up, then launches aggressor 1, aggressor 2 and the victim,
    each on its own window. The channel's skin-effect tail keeps the write pad moving by
    more than QUIET_V for over a nanosecond after power-up, hence the long settle. The
    write victim is the first bit of one nibble and leaves the serialiser SER4_LATENCY
    after that nibble, so the nibble sits on the quarter-rate grid and the read victim is
    launched at the same instant.
    """

    settle: float = 1400.0
    aggressor_window: float = 950.0
    victim_window: float = 3000.0
    strobe_lead_cycles: int = 6
    strobe_tail_cycles: int = 2

    @property
    def aggressor_launch(self):
        return [self.settle, self.settle + self.aggressor_window]

    @property
    def write_nibble(self):
        earliest = self.settle + 2 * self.aggressor_window - SER4_LATENCY
        slots = int(np.ceil((earliest - QCLK_PERIOD / 2) / QCLK_PERIOD - 1e-9))
        return QCLK_PERIOD / 2 + slots * QCLK_PERIOD

    @property
    def victim_launch(self):
        return self.write_nibble + SER4_LATENCY

    @property
    def stop(self):
        return self.victim_launch + self.victim_window

    @property
    def source_end(self):
        """End of every source waveform, past the run so that no edge is cut."""
        return self.stop + 200.0


@dataclass
class SamplerLoad:
    """Input capacitance of the two samplers on the pad, F."""

    clocked: float
    idle: float
    cpu_s: float = 0.0


# Sampler input load

def wire_line(params):
    """The corner's wire scale, nominal unless the header sets one."""
    return f".param wire_scale={params.get('wire_scale', 1.0):g}"


def load_deck(params, timing_start=600.0):
    """Two clocked and two idle samplers with their inputs ramped over whole clock periods."""
    vdd, vddq = params["vdd"], params["vddq"]
    ramp_start = timing_start
    ramp_end = ramp_start + 4 * STROBE_PERIOD
    stop = ramp_end + STROBE_PERIOD
    high = vddq / 2
    lines = ["sampler input load", ".include header.spice", ".include cells.spice",
             wire_line(params)]

    # supplies and the samplers' own reference level
    lines += [f"Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP:.0f}p {vdd})",
              f"Vref ref_src 0 {vddq / 4:.6g}",
              "Rref ref_src ref 50",
              common.wire("wvref", "ref", VREF_WIRE_UM)]

    # strobe clocks as the strobe buffer gives them, and a clock held low
    for name, first in (("e", STROBE_PERIOD / 2), ("o", STROBE_PERIOD)):
        pwl = stimulus.clock_pwl(first, STROBE_PERIOD, SOURCE_EDGE, 0.0, vdd, stop + 200.0,
                                 t_stop_ps=stop)
        lines += [stimulus.wrap(f"Vclk_{name} clk_{name}_src 0 {pwl}"),
                  f"Rclk_{name} clk_{name}_src clk_{name} 50",
                  common.wire(f"wspine_{name}", f"clk_{name}", SPINE_UM)]
    lines += ["Vclk_idle clk_idle 0 0"]

    # inputs ramped from the zero level to a one level, starting and ending at one clock phase
    pwl = f"PWL(0 0 {ramp_start:.1f}p 0 {ramp_end:.1f}p {high:.6g})"
    lines += [f"Vin_run in_run_src 0 {pwl}", "Rin_run in_run_src in_run 1",
              f"Vin_idle in_idle_src 0 {pwl}", "Rin_idle in_idle_src in_idle 1"]
    lines += ["Xsample_e in_run ref clk_e qe qbe vdd 0 sampler",
              "Xsample_o in_run ref clk_o qo qbo vdd 0 sampler",
              "Xidle_e in_idle ref clk_idle qie qbie vdd 0 sampler",
              "Xidle_o in_idle ref clk_idle qio qbio vdd 0 sampler"]
    for node in ("qe", "qbe", "qo", "qbo", "qie", "qbie", "qio", "qbio"):
        lines.append(f"Cret_{node} {node} 0 {{1.5f*cap_scale}} $ a retimer flop's data gate, "
                     "buffered twice from the latch so it never reaches the input")

    vectors = ["i(vin_run)", "i(vin_idle)"]
    lines += [f".tran {LOAD_STEP_PS:g}p {stop:.0f}p 0 {LOAD_STEP_PS:g}p uic", ".control",
              "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata load.dat " + " ".join(vectors), "echo \"tran_done = 1\"", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors, (ramp_start * 1e-12, stop * 1e-12, high)


def input_capacitance(time, current, start, stop, swing):
    """Charge into the input between two instants of one clock phase, over the voltage swing.

    current is the ngspice source current, which is negative when charge flows out of the
    source into the circuit.
    """
    time, current = measure._waveform(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError("load window lies outside the run")
    if swing <= 0:
        raise measure.MeasureError("load swing must be positive")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, -current)
    return float(np.trapezoid(values, grid)) / swing


def sampler_load(header_text, cells_text, folder, params, log=print):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(cells_text)
    deck, vectors, (start, stop, swing) = load_deck(params)
    (folder / "load.dat").unlink(missing_ok=True)
    result = spice.run(deck, folder, "load", repeat_steps=spice.finer_steps(deck), log=log)
    if result.figures.get("tran_done") != 1:
        raise spice.SpiceError("sampler load run did not finish")
    log(f"pulses: sampler load run took {result.cpu_s:.1f} CPU s")
    waves = measure.read_wrdata(folder / "load.dat", vectors)
    clocked = input_capacitance(waves["time"], waves["i(vin_run)"], start, stop, swing)
    idle = input_capacitance(waves["time"], waves["i(vin_idle)"], start, stop, swing)
    for name, value in (("clocked", clocked), ("idle", idle)):
        if not 1e-15 < value < 200e-15:
            raise measure.MeasureError(f"{name} sampler load {value * 1e15:.2f} fF is implausible")
    return SamplerLoad(clocked, idle, result.cpu_s)


# Pulse deck

class PulseDeck:
    """Read and write copies of the pad network in one transient, sharing only supplies."""

    def __init__(self, params, pu_code, pd_code, load, timing, boost=common.BOOST_DEFAULT):
        if boost not in range(4):
            raise ValueError(f"boost code {boost!r} is not 0 to 3")
        self.boost = boost
        for name, code in (("pu", pu_code), ("pd", pd_code)):
            if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 127:
                raise ValueError(f"{name} code {code!r} is not an integer from 0 to 127")
        self.p = params
        self.pu = int(pu_code)
        self.pd = int(pd_code)
        self.load = load
        self.t = timing
        self.lines = []

    def add(self, *lines):
        self.lines.extend(lines)

    def source(self, name, node, pwl, ohms):
        self.add(stimulus.wrap(f"Vs_{name} {node}_src 0 {pwl}"), f"Rs_{name} {node}_src {node} {ohms}")

    def level(self, name, node, value, ohms=50):
        self.add(f"Vs_{name} {node}_src 0 {value:.6g}", f"Rs_{name} {node}_src {node} {ohms}")

    def bits(self, name, node, launch, bits):
        pwl = stimulus.pwl_bits(bits, launch, UI, DRAM_EDGE, 0.0, self.p["vddq"], self.t.source_end)
        self.source(name, node, pwl, 40)

    def codes(self):
        vdd = self.p["vdd"]
        self.add("", "* driver and termination codes")
        for prefix, value in (("pu", self.pu), ("pd", self.pd)):
            for k, bit in enumerate(common.bits_of(value, 7)):
                self.level(f"{prefix}{k}", f"{prefix}{k}", vdd if bit else 0.0)

    def pad(self, copy, enable_odt, sampler_farads, oe_node, dout_node):
        """Driver, which also terminates the read, equaliser, wire and pad of one copy.

        The equaliser runs only in the read copy. Its outputs carry the two samplers as
        their input load, since clocked samplers would put their kick on the pulses.
        """
        pu = " ".join(f"pu{k}" for k in range(7))
        pd = " ".join(f"pd{k}" for k in range(7))
        vdd = self.p["vdd"]
        pad = f"{copy}_pad"
        self.level(f"{copy}_odt", f"{copy}_odt_en", vdd if enable_odt else 0.0)
        self.add(f"X{copy}_drv {dout_node} {oe_node} {copy}_odt_en {pu} {pd} {pad} vdd vddq 0 lvstl_drv",
                 common.wire(f"{copy}_wpad", pad, PAD_WIRE_UM))

        # equaliser with VREF at a quarter of VDDQ, decoupled as the DAC's output is
        self.level(f"{copy}_vref", f"{copy}_vref", self.p["vddq"] / 4)
        self.add(common.wire(f"{copy}_wvref", f"{copy}_vref", VREF_WIRE_UM))
        for k, bit in enumerate(common.bits_of(self.boost, 2)):
            self.level(f"{copy}_boost{k}", f"{copy}_boost{k}", vdd if bit and enable_odt else 0.0)
        self.level(f"{copy}_ctle_en", f"{copy}_ctle_en", vdd if enable_odt else 0.0)
        self.add(*common.ctle_lines(f"{copy}_", pad, f"{copy}_vref", f"{copy}_outp", f"{copy}_outn",
                                    f"{copy}_ctle_en"))
        for node in ("outp", "outn"):
            self.add(f"C{copy}_samplers_{node} {copy}_{node} 0 {sampler_farads:.6g}")

    def channel(self, copy):
        nodes = [f"{copy}_ag1_c", f"{copy}_pad", f"{copy}_ag2_c", f"{copy}_ag1_d",
                 f"{copy}_dram", f"{copy}_ag2_d"]
        self.add(f"X{copy}_channel {' '.join(nodes)} channel")
        for node in nodes:
            self.add(f"C{copy}_pad_{node} {node} 0 {PAD_FF:g}f")

    def read(self):
        t, vdd = self.t, self.p["vdd"]
        self.add("", "* read copy: driver off, termination on, samplers clocked")
        self.level("r_oe", "r_oe", 0.0)
        self.level("r_dout", "r_dout", 0.0)
        self.pad("r", True, self.load.clocked, "r_oe", "r_dout")
        self.channel("r")

        # bench DRAM and aggressors from the far end, each idle end a 40 ohm driver at 0 V
        self.bits("r_dram", "r_dram", t.victim_launch, [1])
        for index, launch in enumerate(t.aggressor_launch, start=1):
            self.bits(f"r_ag{index}d", f"r_ag{index}_d", launch, [1])
            self.level(f"r_ag{index}c", f"r_ag{index}_c", 0.0, 40)

        self.add("", "* read strobe from the bench DRAM through its channel copies")
        self.level("r_rd_en", "r_rd_en", vdd)
        first = t.victim_launch - t.strobe_lead_cycles * STROBE_PERIOD
        last = t.victim_launch + t.strobe_tail_cycles * STROBE_PERIOD
        for name in ("t", "c"):
            times, levels = strobe_levels(first, last, complement=(name == "c"))
            pwl = stimulus.pwl_levels(np.array(times), levels, DRAM_EDGE, 0.0, self.p["vddq"],
                                      t.source_end)
            pd = " ".join(f"pd{k}" for k in range(7))
            self.source(f"rdqs_{name}", f"rdqs_{name}_dram", pwl, 40)
            self.add(f"Xchannel_{name} rdqs_{name}_pad rdqs_{name}_dram channel_single",
                     f"Cpad_rdqs_{name} rdqs_{name}_pad 0 {PAD_FF:g}f",
                     f"Cpad_rdqs_{name}_dram rdqs_{name}_dram 0 {PAD_FF:g}f",
                     f"Xodt_rdqs_{name} r_odt_en {pd} rdqs_{name}_pad vdd 0 odt",
                     common.wire(f"wrdqs_{name}", f"rdqs_{name}_pad", PAD_WIRE_UM))
        self.add("Xrx rdqs_t_pad rdqs_c_pad r_rd_en dqs_clk vdd 0 dqs_rx",
                 "Cdqs_clk dqs_clk 0 {2f*cap_scale} $ first coarse stage's gates, "
                 "which the receiver isolates from the pads")

    def write(self):
        t, vdd = self.t, self.p["vdd"]
        self.add("", "* write copy: quarter-rate phases from the bench")
        for k in range(4):
            pwl = stimulus.clock_pwl(QCLK_PERIOD / 2 + k * UI, QCLK_PERIOD, SOURCE_EDGE, 0.0, vdd,
                                     t.source_end, t_stop_ps=t.stop)
            self.source(f"ck{k}", f"ck_in{k}", pwl, 50)
        self.add("Xqclk ck_in0 ck_in1 ck_in2 ck_in3 ck0 ck1 ck2 ck3 ckb0 ckb1 ckb2 ckb3 vdd 0 qclk_buf")
        for k in range(4):
            self.add(common.wire(f"wck{k}", f"ck{k}", 50), common.wire(f"wckb{k}", f"ckb{k}", 50))

        self.add("", "* one isolated first bit from the gearbox")
        times = np.array([0.0, t.write_nibble, t.write_nibble + QCLK_PERIOD])
        for bit in range(4):
            levels = [0, 1 if bit == 0 else 0, 0]
            pwl = stimulus.pwl_levels(times, levels, SOURCE_EDGE, 0.0, vdd, t.source_end)
            self.source(f"d{bit}", f"d{bit}", pwl, 50)
        self.add("Xser d0 d1 d2 d3 ck0 ck1 ck2 ck3 ckb0 ckb1 ckb2 ckb3 w_dout vdd 0 ser4")

        self.add("", "* driver on, termination off, samplers idle")
        self.level("w_oe", "w_oe", vdd)
        self.pad("w", False, self.load.idle, "w_oe", "w_dout")
        self.channel("w")

        # bench DRAM terminates, aggressors from the near end
        self.level("w_dram", "w_dram", 0.0, 40)
        for index, launch in enumerate(t.aggressor_launch, start=1):
            self.bits(f"w_ag{index}c", f"w_ag{index}_c", launch, [1])
            self.level(f"w_ag{index}d", f"w_ag{index}_d", 0.0, 40)

    def text(self, data_file, vectors):
        p, t = self.p, self.t
        self.lines = ["pulse responses", ".include header.spice", ".include cells.spice",
                      ".include channel.spice", wire_line(p)]
        self.add("", "* supplies ramped from 0 V, since the serialiser's latches have no operating point",
                 f"Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP:.0f}p {p['vdd']})",
                 f"Vddq vddq 0 PWL(0 0 {SUPPLY_RAMP:.0f}p {p['vddq']})")
        self.codes()
        self.read()
        self.write()
        self.add("", f".tran {MAX_STEP_PS:g}p {t.stop:.0f}p 0 {MAX_STEP_PS:g}p uic", ".control", "run",
                 "set wr_singlescale", "set wr_vecnames",
                 f"wrdata {data_file} " + " ".join(vectors), "echo \"tran_done = 1\"", ".endc", ".end")
        return "\n".join(self.lines) + "\n"


VECTORS = ["v(r_pad)", "v(r_outp)", "v(r_outn)", "v(rdqs_t_pad)", "v(rdqs_c_pad)", "v(w_dram)"]


def strobe_levels(first, last, complement=False):
    """Strobe from rest (true low) toggling with its true rising edges centred at first + k period."""
    times, levels = [0.0], [1 if complement else 0]
    edge, high = first, True
    while edge <= last:
        times.append(edge - DRAM_EDGE / 2)
        levels.append(int(high != complement))
        high = not high
        edge += STROBE_PERIOD / 2
    if levels[-1] != int(complement):
        times.append(edge - DRAM_EDGE / 2)
        levels.append(int(complement))
    return times, levels


# Measurement

def window(time_ps, voltage, start, length, zero):
    """Samples every DT_PS from start over length, less the zero level."""
    grid = start + DT_PS * np.arange(int(round(length / DT_PS)))
    if grid[0] < time_ps[0] or grid[-1] > time_ps[-1]:
        raise measure.MeasureError(f"window from {start:g} ps over {length:g} ps lies outside the run")
    return np.interp(grid, time_ps, voltage) - zero


def quiet_level(time_ps, voltage, end, span=150.0, name="pad"):
    """Mean level over span before end, which must be still within QUIET_V."""
    inside = (time_ps >= end - span) & (time_ps <= end)
    if np.count_nonzero(inside) < 10:
        raise measure.MeasureError(f"{name}: too few points before {end:g} ps")
    values = voltage[inside]
    if np.ptp(values) > QUIET_V:
        raise measure.MeasureError(f"{name} moves {1e3 * np.ptp(values):.2f} mV before {end:g} ps, "
                                   f"more than {1e3 * QUIET_V:g} mV")
    return float(np.mean(values))


def strobe_reference(time_ps, true, complement, launch, bit_start_ps):
    """Rising differential crossing of the strobe pads for the DRAM edge launched at launch.

    The strobe leaves the DRAM edge-aligned with the data, so its crossing is the rising one
    nearest the victim bit's start at the pad (bit_start_ps after launch), and the next
    rising crossings lie a whole strobe period away. It comes back on the pulse axis,
    whose origin is the launch.
    """
    edges = measure.rising_edges(time_ps, true - complement, 0.0) - launch
    if not len(edges):
        raise measure.MeasureError("the strobe pads never cross")
    nearest = edges[np.argmin(np.abs(edges - bit_start_ps))]
    if abs(nearest - bit_start_ps) > UI / 2:
        raise measure.MeasureError(f"the strobe crossing nearest the bit start is "
                                   f"{nearest - bit_start_ps:+.1f} ps from it, more than half a UI")
    return float(nearest)


def bit_start(pulse, dt_ps=DT_PS):
    """Start of a one-UI pulse's bit window: midway between its 50 % crossings, less half a UI."""
    pulse = np.asarray(pulse, dtype=float)
    if pulse.size < 10 or not np.all(np.isfinite(pulse)):
        raise measure.MeasureError("pulse is too short or not finite")
    peak = int(np.argmax(pulse))
    if pulse[peak] <= 0:
        raise measure.MeasureError("pulse never rises")
    half = pulse[peak] / 2
    before = np.nonzero(pulse[:peak] < half)[0]
    after = np.nonzero(pulse[peak:] < half)[0]
    if not len(before) or not len(after):
        raise measure.MeasureError("pulse does not cross half its peak on both sides")
    i, j = before[-1], peak + after[0] - 1
    rise = i + (half - pulse[i]) / (pulse[i + 1] - pulse[i])
    fall = j + (pulse[j] - half) / (pulse[j] - pulse[j + 1])
    return dt_ps * (rise + fall) / 2 - UI / 2


def pulses_from_waves(waves, timing):
    """Pulses on axes whose origin is each pulse's launch, from one run's waveforms.

    The all-zero level is the still stretch before the victim, where both aggressors'
    crosstalk has died away. The stretch before each aggressor must lie within QUIET_V of it.
    The read pulses are the equaliser's differential output, not yet referred to the pad,
    with the pad's zero level as theirs; the pad's own pulses are kept beside them.
    """
    time = np.asarray(waves["time"], dtype=float) * 1e12
    t = timing
    differential = np.asarray(waves["v(r_outp)"], dtype=float) - np.asarray(waves["v(r_outn)"], dtype=float)
    pulses = {}
    for side, voltage in (("read", differential), ("read_pad", waves["v(r_pad)"]), ("write", waves["v(w_dram)"])):
        voltage = np.asarray(voltage, dtype=float)
        name = {"read": "equaliser output", "read_pad": "read pad", "write": "write pad"}[side]
        # every source edge starts half an edge before its launch
        zero = quiet_level(time, voltage, t.victim_launch - DRAM_EDGE, name=name)
        for launch in t.aggressor_launch:
            lead = quiet_level(time, voltage, launch - DRAM_EDGE, name=name)
            if abs(lead - zero) > QUIET_V:
                raise measure.MeasureError(f"{name} sits {1e3 * (lead - zero):.2f} mV off its zero "
                                           f"level before the aggressor at {launch:g} ps")
        victim = window(time, voltage, t.victim_launch, t.victim_window, zero)
        if victim.max() < MIN_PULSE_V:
            raise measure.MeasureError(f"{name} victim peaks at {1e3 * victim.max():.2f} mV, "
                                       "so its bit never arrived")
        pulses[side] = (victim, [window(time, voltage, launch, t.aggressor_window, zero).tolist()
                                 for launch in t.aggressor_launch], zero)

    # the strobe leaves the DRAM edge-aligned with the data at the pad
    reference = strobe_reference(time, waves["v(rdqs_t_pad)"], waves["v(rdqs_c_pad)"],
                                 t.victim_launch, bit_start(pulses["read_pad"][0]))
    write_reference = bit_start(pulses["write"][0])
    return Pulses(dt_ps=DT_PS, read_victim=pulses["read"][0].tolist(),
                  read_aggressors=pulses["read"][1], read_zero_v=pulses["read_pad"][2],
                  read_reference_ps=reference, write_victim=pulses["write"][0].tolist(),
                  write_aggressors=pulses["write"][1], write_zero_v=pulses["write"][2],
                  write_reference_ps=write_reference,
                  write_latency_ps=SER4_LATENCY + write_reference,
                  read_pad_victim=pulses["read_pad"][0].tolist(),
                  read_pad_aggressors=pulses["read_pad"][1], read_gain=1.0)


def referred(pulses, gain):
    """A copy whose read pulses at the equaliser's output are divided by its DC gain.

    The model's voltages are then pad volts, so a margin is in VREF volts and the pad's
    zero level stays the read zero.
    """
    if not np.isfinite(gain) or gain <= 0:
        raise measure.MeasureError(f"equaliser DC gain {gain!r} is not a positive number")
    if pulses.read_gain != 1.0:
        raise measure.MeasureError("the read pulses are already referred to the pad")
    scale = 1.0 / gain
    return replace(pulses, read_victim=(np.asarray(pulses.read_victim) * scale).tolist(),
                   read_aggressors=[(np.asarray(values) * scale).tolist() for values in pulses.read_aggressors],
                   read_gain=float(gain))


def extract(header_text, cells_text, folder, pu_code, pd_code, timing=None, channel_text=None,
            log=print, carry_tail=True, boost=common.BOOST_DEFAULT):
    """Read and write pulse responses on transistors at the corner of header_text.

    carry_tail extends both victims with the trace's own tail, which suits the project's
    channel only, so a stand-in channel in a test leaves it off. boost is the read
    equaliser's boost code.
    """
    timing = timing or Timing()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = common.header_params(header_text)

    log("pulses: sampler input load")
    load = sampler_load(header_text, cells_text, folder / "load", params, log=log)
    log(f"pulses: sampler load {load.clocked * 1e15:.2f} fF clocked, {load.idle * 1e15:.2f} fF idle")

    # the driver's and terminations' six legs of each bank run as one multiplied leg
    netlist, merged = impedance.merged_legs(cells_text + parents_text(cells_text))
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(netlist)
    (folder / "channel.spice").write_text(channel_text or channel.netlist())
    (folder / "pulses.dat").unlink(missing_ok=True)
    deck = PulseDeck(params, pu_code, pd_code, load, timing, boost).text("pulses.dat", VECTORS)
    log(f"pulses: transient of {timing.stop / 1000:.2f} ns, read and write copies, "
        f"{merged} parallel legs merged")
    result = spice.run(deck, folder, "pulses", repeat_steps=spice.finer_steps(deck), log=log)
    if result.figures.get("tran_done") != 1:
        raise spice.SpiceError("pulse run did not finish")
    log(f"pulses: pulse run took {result.cpu_s:.1f} CPU s, the two runs {load.cpu_s + result.cpu_s:.1f} CPU s")
    found = read_run(folder, timing)

    # carry both victims on past the window with the channel's tail
    if not carry_tail:
        return found
    found.read_victim = with_tail(found.read_victim, found.dt_ps).tolist()
    found.read_pad_victim = with_tail(found.read_pad_victim, found.dt_ps).tolist()
    found.write_victim = with_tail(found.write_victim, found.dt_ps).tolist()
    return found


def read_run(folder, timing):
    waves = measure.read_wrdata(Path(folder) / "pulses.dat", VECTORS)
    return pulses_from_waves(waves, timing)


def parents_text(cells_text):
    """The driver and termination cells, where the cells handed in lack them."""
    defined = {line.split()[1].lower() for line in cells_text.splitlines()
               if line.lower().startswith(".subckt") and len(line.split()) > 1}
    return "".join((spice.CIRCUITS / f"{name}.sp").read_text() + "\n"
                   for name in common.PARENTS if name not in defined)


# Figures

def linear_pulse(length_ps, dt_ps=DT_PS, near_ff=PAD_FF + 5.0, far_ff=PAD_FF + 37.0):
    """One-UI pulse of VDDQ/2 amplitude at 0.5 V through the channel between 40 ohm ends.

    It comes from the channel's own element values, with the pads as capacitors, and
    serves only to size the tail that a run's window leaves out.
    """
    ladder = channel.design()
    count = int(2 ** np.ceil(np.log2(4 * length_ps / dt_ps)))
    frequency = np.fft.rfftfreq(count, dt_ps * 1e-12)
    frequency[0] = 1e3
    whole = channel.ladder_abcd(ladder, frequency)
    omega = 2 * np.pi * frequency
    whole = channel._abcd_shunt(1j * omega * near_ff * 1e-15) @ whole @ \
        channel._abcd_shunt(1j * omega * far_ff * 1e-15)
    a, b, c, d = (whole[..., i, j] for i, j in ((0, 0), (0, 1), (1, 0), (1, 1)))
    ohms = channel.IMPEDANCE
    transfer = 1 / (a + b / ohms + c * ohms + d)
    width, rise = UI * 1e-12, DRAM_EDGE * 1e-12
    spectrum = 0.5 * width * np.sinc(frequency * width) * np.sinc(frequency * rise) * \
        np.exp(-1j * np.pi * frequency * width)
    return np.fft.irfft(transfer * spectrum, n=count)[:int(round(length_ps / dt_ps))] / (dt_ps * 1e-12)


def missing_tail(victim, dt_ps=DT_PS, span_ps=1000.0, reach_ps=60000.0):
    """Sum of the cursors that fall after a pulse's window, at its main-cursor phase, in V.

    The pulse is carried on with the channel's own tail (with_tail) and the cursors
    beyond the window are summed.
    """
    victim = np.asarray(victim, dtype=float)
    tailed = with_tail(victim, dt_ps, span_ps, reach_ps)
    samples = int(round(UI / dt_ps))
    phase = int(np.argmax(victim)) % samples
    beyond = np.arange(phase, tailed.size, samples)
    return float(tailed[beyond[beyond >= victim.size]].sum())


def with_tail(victim, dt_ps=DT_PS, span_ps=1000.0, reach_ps=20000.0):
    """The pulse carried on past its window by the channel's own tail, to reach_ps.

    The skin-effect tail of the trace takes about 20 ns to fall under 1 mV, far longer
    than a transistor run can afford, so the channel's linear pulse, scaled to the run
    over the window's last span_ps, stands in for the rest.
    """
    victim = np.asarray(victim, dtype=float)
    last = int(round(span_ps / dt_ps))
    if victim.size < 2 * last or not np.all(np.isfinite(victim)):
        raise measure.MeasureError("pulse is too short for its tail to be carried on")
    reference = linear_pulse(reach_ps, dt_ps)
    if reference.size <= victim.size:
        raise measure.MeasureError("tail reach is shorter than the pulse")
    span = slice(victim.size - last, victim.size)
    scale = np.dot(victim[span], reference[span]) / np.dot(reference[span], reference[span])
    return np.concatenate([victim, scale * reference[victim.size:]])


def pda_eye(victim, aggressors=(), dt_ps=DT_PS):
    """Peak-distortion eye height of a unipolar pulse and its crosstalk, and its phase in ps.

    At each phase within half a UI of the peak, the worst one is the main cursor plus every
    negative cursor and the worst zero is every positive cursor, aggressors included.
    """
    victim = np.asarray(victim, dtype=float)
    samples = int(round(UI / dt_ps))
    if victim.size < 2 * samples or not np.all(np.isfinite(victim)):
        raise measure.MeasureError("victim pulse is shorter than two UI or not finite")
    peak = int(np.argmax(victim))
    best = (-np.inf, None)
    for phase in range(max(0, peak - samples // 2), min(victim.size, peak + samples // 2 + 1)):
        cursors = victim[phase % samples::samples]
        main = phase // samples
        rest = np.delete(cursors, main)
        one = cursors[main] + rest[rest < 0].sum()
        zero = rest[rest > 0].sum()
        for aggressor in aggressors:
            crosstalk = np.asarray(aggressor, dtype=float)[phase % samples::samples]
            one += crosstalk[crosstalk < 0].sum()
            zero += crosstalk[crosstalk > 0].sum()
        best = max(best, (one - zero, phase * dt_ps))
    return best


def summary(pulses):
    figures = {}
    samples = int(round(UI / pulses.dt_ps))
    for side in ("read", "read_pad", "write"):
        victim = getattr(pulses, f"{side}_victim")
        if victim is None:
            continue
        victim = np.asarray(victim)
        aggressors = getattr(pulses, f"{side}_aggressors")
        peak = int(np.argmax(victim))
        if side != "read_pad":
            figures[f"{side}_zero_mv"] = 1e3 * getattr(pulses, f"{side}_zero_v")
        figures[f"{side}_main_cursor_mv"] = 1e3 * victim[peak]
        figures[f"{side}_main_cursor_ps"] = peak * pulses.dt_ps
        for cursor in (-1, 1, 2, 3):
            name = f"pre{-cursor}" if cursor < 0 else f"post{cursor}"
            figures[f"{side}_{name}_mv"] = 1e3 * victim[peak + cursor * samples]
        figures[f"{side}_last_mv"] = 1e3 * victim[-1]
        figures[f"{side}_tail_beyond_window_mv"] = 1e3 * missing_tail(victim, pulses.dt_ps)
        for index, aggressor in enumerate(aggressors, start=1):
            figures[f"{side}_crosstalk{index}_min_mv"] = 1e3 * min(aggressor)
            figures[f"{side}_crosstalk{index}_max_mv"] = 1e3 * max(aggressor)
        eye, _ = pda_eye(victim, [], pulses.dt_ps)
        figures[f"{side}_pda_eye_alone_mv"] = 1e3 * eye
        eye, _ = pda_eye(victim, aggressors, pulses.dt_ps)
        figures[f"{side}_pda_eye_mv"] = 1e3 * eye
    figures["read_gain"] = pulses.read_gain
    figures["read_reference_ps"] = pulses.read_reference_ps
    figures["write_reference_ps"] = pulses.write_reference_ps
    figures["write_latency_ps"] = pulses.write_latency_ps
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Take the pulse responses at one corner.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--pu-code", type=int, required=True)
    parser.add_argument("--pd-code", type=int, required=True)
    parser.add_argument("--folder", type=Path)
    args = parser.parse_args(argv)
    folder = args.folder or spice.ROOT / "build" / "pulses" / args.corner
    print(f"pulses: corner {args.corner}, pu {args.pu_code}, pd {args.pd_code}, run in {folder}",
          flush=True)
    try:
        pulses = extract(spice.header_text(args.corner), spice.cells_text(), folder, args.pu_code,
                         args.pd_code, log=lambda text: print(text, flush=True))
    except (spice.SpiceError, measure.MeasureError, ValueError) as error:
        print(f"pulses: failed: {error}", flush=True)
        return 1
    for name, value in summary(pulses).items():
        print(f"{name} = {value:.6g}", flush=True)
    (folder / "pulses.json").write_text(json.dumps(asdict(pulses)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
