"""Strobe path delay"""

import re
from dataclasses import dataclass
from pathlib import Path

from . import spice

UI_PS = 125.0
HALF_PERIOD = 125e-12
RAMP = 41.7e-12               # 25 ps from 20 to 80 %
PAD_LOW, PAD_HIGH = 0.045, 0.195
ENABLE_AT = 200e-12
TOGGLE_AT = 800e-12           # after the chain has settled from power-up
EDGE = 3                      # third rising pad crossing after the preamble
SAMPLERS_PER_CLOCK = 8
SAMPLER_CLOCK_FF = 3.0
SPINE_UM = 120.0
RESULT = re.compile(r"^\s*strobe_(delay|high|period|odd)_(\d+)\s*=\s*(\S+)\s*$", re.MULTILINE)


@dataclass
class StrobeTiming:
    code: int
    delay_ps: float            # pad crossing to clk_e rising
    duty_error_ps: float       # clk_e high time less half its period
    odd_error_ps: float        # clk_o rising less half a period after clk_e rising


def instance(index, code, real_samplers):
    """One pad pair and strobe path at one delay code."""
    if not 0 <= code <= 255:
        raise ValueError(f"delay code {code} is outside 0 to 255")
    i = index
    csel = " ".join("vdd" if (code >> (4 + b)) & 1 else "vss" for b in range(4))
    fsel = " ".join("vdd" if (code >> b) & 1 else "vss" for b in range(4))
    high, low = PAD_HIGH, PAD_LOW
    period = 2 * HALF_PERIOD
    width = HALF_PERIOD - RAMP
    lines = [
        f"* code {code}",
        f"Vt{i} srct{i} vss pulse({low} {high} {TOGGLE_AT} {RAMP} {RAMP} {width} {period})",
        f"Vc{i} srcc{i} vss pulse({high} {low} {TOGGLE_AT} {RAMP} {RAMP} {width} {period})",
        f"Rt{i} srct{i} padt{i} 40",
        f"Rc{i} srcc{i} padc{i} 40",
        f"Cpt{i} padt{i} vss 200f",
        f"Cpc{i} padc{i} vss 200f",
        f"Xrx{i} padt{i} padc{i} rd_en rx{i} vdd vss dqs_rx",
        f"Xco{i} rx{i} {csel} co{i} vdd vss dly_coarse",
        f"Xfi{i} co{i} {fsel} fi{i} vdd vss dly_fine",
        f"Xbu{i} fi{i} clke{i} clko{i} vdd vss dqs_buf",
        f"Cwr{i} rx{i} vss {{0.15f*cap_scale*wire_scale}}",
        f"Cwc{i} co{i} vss {{0.15f*cap_scale*wire_scale}}",
        f"Cwf{i} fi{i} vss {{0.15f*cap_scale*wire_scale}}",
        f"Cspine_e{i} clke{i} vss {{{SPINE_UM * 0.20:g}f*cap_scale*wire_scale}}",
        f"Cspine_o{i} clko{i} vss {{{SPINE_UM * 0.20:g}f*cap_scale*wire_scale}}",
    ]
    for clock, net in (("e", f"clke{i}"), ("o", f"clko{i}")):
        if real_samplers:
            lines += [f"Xs{clock}{i}_{k} {net} vdd vss sampler_clock_load"
                      for k in range(SAMPLERS_PER_CLOCK)]
        else:
            lines.append(f"Cs{clock}{i} {net} vss {SAMPLERS_PER_CLOCK * SAMPLER_CLOCK_FF:g}f")
    return lines


def measurement(index, code):
    """Control lines that print one instance's timing."""
    i = index
    start = TOGGLE_AT - 50e-12
    return [
        f"let dpad{i} = v(padt{i}) - v(padc{i})",
        f"meas tran pad{i} when dpad{i}=0 rise={EDGE} td={start:g}",
        f"meas tran pad{i}n when dpad{i}=0 rise={EDGE + 1} td={start:g}",
        f"meas tran er{i} when v(clke{i})=$&half rise={EDGE} td={start:g}",
        f"meas tran er{i}n when v(clke{i})=$&half rise={EDGE + 1} td={start:g}",
        f"meas tran ef{i} when v(clke{i})=$&half fall={EDGE} td={start:g}",
        f"meas tran or{i} when v(clko{i})=$&half rise={EDGE} td={start:g}",
        f"let delay{i} = (er{i} - pad{i})*1e12",
        f"let high{i} = (ef{i} - er{i})*1e12",
        f"let period{i} = (er{i}n - er{i})*1e12",
        f"let odd{i} = (or{i} - er{i})*1e12",
        f'echo "strobe_delay_{code} = $&delay{i}"',
        f'echo "strobe_high_{code} = $&high{i}"',
        f'echo "strobe_period_{code} = $&period{i}"',
        f'echo "strobe_odd_{code} = $&odd{i}"',
    ]


def deck(codes, real_samplers=True):
    """Deck of one strobe path for each code, all driven alike."""
    if not codes:
        raise ValueError("no delay codes given")
    if len(set(codes)) != len(codes):
        raise ValueError("delay codes repeat")
    stop = TOGGLE_AT + (EDGE + 1) * 2 * HALF_PERIOD + 600e-12
    lines = ["strobe path delay", ".include header.spice", ".include cells.spice",
             # ramp the supply and start from zero, because the operating point of many
             # long chains does not converge without source stepping
             "Vvdd vdd 0 pwl(0 0 50p {vdd})",
             "Vvss vss 0 0",
             f"Ven enable vss pwl(0 0 {ENABLE_AT:g} 0 {ENABLE_AT + 33e-12:g} {{vdd}})",
             "Ren enable rd_en 50",
             "Vin samp_in vss 0.13",
             "Vref samp_ref vss 0.12"]
    for index, code in enumerate(codes):
        lines += instance(index, code, real_samplers)
    lines += [f".tran 1p {stop:g} 0 1p uic", ".control", "run",
              "let half = v(vdd)[length(v(vdd)) - 1]/2"]
    for index, code in enumerate(codes):
        lines += measurement(index, code)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, codes):
    """Timing of each code from the printed lines, or an error if any is missing."""
    values = {}
    for kind, code, number in RESULT.findall(text):
        try:
            values[(kind, int(code))] = float(number)
        except ValueError as error:
            raise ValueError(f"strobe_{kind}_{code} is not a number: {number}") from error
    timings = {}
    for code in codes:
        try:
            delay, high, period, odd = (values[(kind, code)] for kind in ("delay", "high", "period", "odd"))
        except KeyError as error:
            raise ValueError(f"no strobe timing printed for code {code}") from error
        if not (0 < delay < 2000 and 0 < high < period and abs(period - 2 * UI_PS) < 0.1 * UI_PS):
            raise ValueError(f"code {code}: implausible timing, delay {delay} ps, high {high} ps, period {period} ps")
        timings[code] = StrobeTiming(code, delay, high - period / 2, odd - period / 2)
    return timings


def measure(header, cells, codes, folder, real_samplers=True, batch=8, wire_scale=1.0):
    """Run the strobe path at each code by ngspice transient, a few codes a deck."""
    codes = list(codes)
    if not re.search(r"\.subckt\s+dqs_rx\b", cells, re.IGNORECASE):
        raise ValueError("the cells hold no dqs_rx")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # add the wire scale that the signoff header leaves to the project's decks
    if not re.search(r"^\.param\s+wire_scale\s*=", header, re.MULTILINE | re.IGNORECASE):
        header += f".param wire_scale={wire_scale}\n"
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)
    timings = {}
    for start in range(0, len(codes), batch):
        group = codes[start:start + batch]
        print(f"strobe: codes {group[0]} to {group[-1]}", flush=True)
        _, log = spice.run(deck(group, real_samplers), folder, name=f"strobe_{start // batch}")
        timings.update(parse(log, group))
    return timings


def delays(header, cells, codes, folder, **options):
    """Delay in ps from the RDQS pad crossing to clk_e rising, for each code."""
    return {code: timing.delay_ps for code, timing in measure(header, cells, codes, folder, **options).items()}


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
        return delay_by_code[255] - delay_by_code[0]
    except KeyError as error:
        raise ValueError("the range needs codes 0 and 255") from error
