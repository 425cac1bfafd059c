"""Bench channel generator"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls

from . import spice

IMPEDANCE = 40.0
LENGTH_MM = 40.0
DELAY_PS_PER_MM = 6.5
LOSS_DB = 7.0
LOSS_FREQUENCY = 4e9
UI = 125e-12
PAD_CAP = 200e-15
DRAM_EDGE = 25e-12 / 0.6

# Mutual L and C to each neighbour, as a share of the line's own L and C. More L than C
# coupling, as on an edge-coupled microstrip with part of its field in air, gives far-end
# crosstalk (kC - kL)/2 * Td * dV/dt. The mean stays near 5 % of self.
INDUCTIVE_COUPLING = 0.06
CAPACITIVE_COUPLING = 0.03

# Spread the loss sections along the trace, joined by coupled lossless LC cells, so that
# the sections' reflections average out and every picosecond of the trace couples.
SECTIONS = 6
LADDER_DELAYS = (60e-12, 80e-12, 100e-12, 120e-12, 160e-12)
CELL_DELAY = 10e-12

# Loss mix before the common scale that sets the target
DC_OHM_PER_MM = 0.12
LOSS_TANGENT = 0.045
SKIN_OHM_PER_MM_AT_1GHZ = 0.65

SKIN_POLES = 30e9 / 6.0 ** np.arange(5)[::-1]
DIELECTRIC_POLES = 60e9 / 6.0 ** np.arange(4)[::-1]

LINES = {"single": ("",), "coupled": ("ag1", "dq", "ag2")}
PORTS = {"single": ("c", "d"), "coupled": ("c_ag1", "c_dq", "c_ag2", "d_ag1", "d_dq", "d_ag2")}
NEIGHBOURS = {"": 0, "dq": 2, "ag1": 1, "ag2": 1}


def _branch_weights(poles, shape, low, high):
    """Non-negative weights of first-order branches whose real part follows shape."""
    frequency = np.logspace(math.log10(low), math.log10(high), 300)
    target = shape(frequency)
    basis = _branches(frequency, poles, np.eye(len(poles)))
    weights, _ = nnls((basis.real / target[:, None]), np.ones_like(target))
    return weights


def _branches(frequency, poles, weights):
    """Sum of weight * (jf/p) / (1 + jf/p), one term per pole (R||L or series R-C)."""
    frequency = np.asarray(frequency, dtype=float)[..., None]
    ratio = 1j * frequency / poles
    return ratio / (1 + ratio) @ np.asarray(weights).T


SKIN_SHAPE = _branch_weights(SKIN_POLES, lambda f: np.sqrt(f / 1e9), 50e6, 16e9)
DIELECTRIC_SHAPE = _branch_weights(DIELECTRIC_POLES, lambda f: f / 1e9, 300e6, 16e9)


@dataclass
class Ladder:
    """Element values of one loss section, and the lossless delay that joins the sections."""

    loss_db: float
    scale: float
    ladder_delay: float
    line_delay: float
    resistance_dc: float
    skin_resistance: np.ndarray
    skin_inductance: np.ndarray
    inductance: float
    dielectric_resistance: np.ndarray
    dielectric_capacitance: np.ndarray
    capacitance: float
    mutual_capacitance: float
    mutual_inductance: float
    inductive_coupling: float = INDUCTIVE_COUPLING
    capacitive_coupling: float = CAPACITIVE_COUPLING

    sections: int = SECTIONS

    @property
    def coupling_factor(self):
        """K between neighbouring section inductors, which hold only the external part of L."""
        return self.mutual_inductance / self.inductance

    @property
    def cells(self):
        """Lossless LC cells in each joint between two loss sections."""
        return max(1, math.ceil(self.segment_delay / CELL_DELAY - 1e-9))

    @property
    def segment_delay(self):
        return self.line_delay / (self.sections - 1)

    @property
    def cell_inductance(self):
        return IMPEDANCE * self.segment_delay / self.cells

    @property
    def cell_capacitance(self):
        return self.segment_delay / self.cells / IMPEDANCE

    def ground_capacitance(self, neighbours):
        return self.capacitance - neighbours * self.mutual_capacitance

    def series_impedance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        skin = sum(r * 1j * omega * l / (r + 1j * omega * l)
                   for r, l in zip(self.skin_resistance, self.skin_inductance))
        return self.resistance_dc + skin + 1j * omega * self.inductance

    def shunt_admittance(self, frequency, neighbours=0):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        dielectric = sum(1j * omega * c / (1 + 1j * omega * r * c)
                         for r, c in zip(self.dielectric_resistance, self.dielectric_capacitance))
        return dielectric + 1j * omega * self.ground_capacitance(neighbours)


def _section_values(scale, ladder_delay, inductive=INDUCTIVE_COUPLING,
                    capacitive=CAPACITIVE_COUPLING):
    """Per-section values of the whole trace's loss, held at the section's delay at 4 GHz."""
    sections = SECTIONS
    total_delay = LENGTH_MM * DELAY_PS_PER_MM * 1e-12
    omega = 2 * np.pi * LOSS_FREQUENCY

    # scale the skin and dc resistance
    skin_at_1ghz = scale * SKIN_OHM_PER_MM_AT_1GHZ * LENGTH_MM / sections
    skin_resistance = skin_at_1ghz * SKIN_SHAPE
    skin_inductance = skin_resistance / (2 * np.pi * SKIN_POLES)
    resistance_dc = scale * DC_OHM_PER_MM * LENGTH_MM / sections

    # scale the dielectric conductance, G = omega C tan(delta)
    section_capacitance = ladder_delay / IMPEDANCE / sections
    trace_capacitance = total_delay / IMPEDANCE / sections
    conductance_at_1ghz = scale * 2 * np.pi * 1e9 * trace_capacitance * LOSS_TANGENT
    conductance = conductance_at_1ghz * DIELECTRIC_SHAPE
    dielectric_resistance = np.divide(1.0, conductance, out=np.full_like(conductance, np.inf),
                                      where=conductance > 0)
    dielectric_capacitance = conductance / (2 * np.pi * DIELECTRIC_POLES)

    # take the dispersive parts out of the section's own L and C at 4 GHz
    skin_reactance = _branches(LOSS_FREQUENCY, SKIN_POLES, skin_resistance).imag
    dielectric_susceptance = _branches(LOSS_FREQUENCY, DIELECTRIC_POLES, conductance).imag
    inductance = IMPEDANCE * ladder_delay / sections - skin_reactance / omega
    capacitance = section_capacitance - dielectric_susceptance / omega

    keep = dielectric_resistance < np.inf
    return dict(resistance_dc=resistance_dc, skin_resistance=skin_resistance,
                skin_inductance=skin_inductance, inductance=inductance,
                dielectric_resistance=dielectric_resistance[keep],
                dielectric_capacitance=dielectric_capacitance[keep], capacitance=capacitance,
                mutual_capacitance=capacitive * section_capacitance,
                mutual_inductance=inductive * IMPEDANCE * ladder_delay / sections,
                inductive_coupling=inductive, capacitive_coupling=capacitive,
                ladder_delay=ladder_delay, line_delay=total_delay - ladder_delay)


def _abcd_series(impedance):
    matrix = np.zeros(impedance.shape + (2, 2), dtype=complex)
    matrix[..., 0, 0] = matrix[..., 1, 1] = 1
    matrix[..., 0, 1] = impedance
    return matrix


def _abcd_shunt(admittance):
    matrix = np.zeros(admittance.shape + (2, 2), dtype=complex)
    matrix[..., 0, 0] = matrix[..., 1, 1] = 1
    matrix[..., 1, 0] = admittance
    return matrix


def _abcd_cells(frequency, ladder):
    omega = 2 * np.pi * frequency
    end = _abcd_shunt(1j * omega * ladder.cell_capacitance / 2)
    cell = end @ _abcd_series(1j * omega * ladder.cell_inductance) @ end
    return np.linalg.matrix_power(cell, ladder.cells)


def ladder_abcd(ladder, frequency):
    """ABCD matrices of the uncoupled channel, from its own element values."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    series = _abcd_series(ladder.series_impedance(frequency))
    end = _abcd_shunt(ladder.shunt_admittance(frequency) / 2)
    section = end @ series @ end
    segment = _abcd_cells(frequency, ladder)
    whole = section
    for _ in range(ladder.sections - 1):
        whole = whole @ segment @ section
    return whole


def ladder_s21(ladder, frequency):
    """S21 of the uncoupled channel in a 40 ohm system, from its own element values."""
    whole = ladder_abcd(ladder, frequency)
    a, b, c, d = whole[..., 0, 0], whole[..., 0, 1], whole[..., 1, 0], whole[..., 1, 1]
    return 2 / (a + b / IMPEDANCE + c * IMPEDANCE + d)


def insertion_loss_db(s21):
    return -20 * np.log10(np.abs(s21))


def design(loss_db=LOSS_DB, inductive=INDUCTIVE_COUPLING, capacitive=CAPACITIVE_COUPLING):
    """Ladder whose channel has exactly loss_db of insertion loss at 4 GHz."""
    if loss_db is None or not isinstance(loss_db, (int, float)) or not math.isfinite(loss_db):
        raise ValueError(f"loss target must be a finite number of dB, got {loss_db!r}")
    if not 0.5 <= loss_db <= 20:
        raise ValueError(f"loss target {loss_db} dB is outside 0.5 to 20 dB")

    # try the shortest ladder delay that keeps every line's own L and C positive
    for ladder_delay in LADDER_DELAYS:
        def miss(scale):
            values = _section_values(scale, ladder_delay, inductive, capacitive)
            ladder = Ladder(loss_db=loss_db, scale=scale, **values)
            return insertion_loss_db(ladder_s21(ladder, LOSS_FREQUENCY))[0] - loss_db

        scale = brentq(miss, 0.01, 10.0, xtol=1e-9)
        ladder = Ladder(loss_db=loss_db, scale=scale,
                        **_section_values(scale, ladder_delay, inductive, capacitive))
        section_inductance = IMPEDANCE * ladder_delay / ladder.sections
        section_capacitance = ladder_delay / IMPEDANCE / ladder.sections
        if (ladder.inductance > 0.25 * section_inductance
                and ladder.ground_capacitance(2) > 0.25 * section_capacitance
                and ladder.coupling_factor < 0.5):
            return ladder
    raise ValueError(f"loss target {loss_db} dB needs a longer ladder than {LADDER_DELAYS[-1]} s")


def _value(number):
    return f"{number:.6g}"


def _line(tag, near, far, ladder):
    """Element lines of one trace, with its coupled inductors and nodes in trace order.

    Each loss section is a pi (half shunt, series, half shunt), and a chain of lossless
    LC cells joins one section to the next. Inductors come back as (name, K) and nodes
    as (node, mutual capacitance to each neighbour), in the same order on every trace.
    """
    prefix = f"{tag}_" if tag else ""
    neighbours = NEIGHBOURS[tag]
    lines, inductors, nodes = [], [], []

    def series(name, start, end):
        node = f"{name}_r"
        lines.append(f"R{name}_dc {start} {node} {_value(ladder.resistance_dc)}")
        for k, (r, l) in enumerate(zip(ladder.skin_resistance, ladder.skin_inductance)):
            following = f"{name}_s{k}"
            lines.append(f"R{name}_s{k} {node} {following} {_value(r)}")
            lines.append(f"L{name}_s{k} {node} {following} {_value(l)}")
            node = following
        lines.append(f"L{name} {node} {end} {_value(ladder.inductance)}")
        inductors.append((f"L{name}", ladder.coupling_factor))

    def shunt(name, node):
        capacitance = ladder.ground_capacitance(neighbours) / 2
        lines.append(f"C{name} {node} 0 {_value(capacitance)}")
        for k, (r, c) in enumerate(zip(ladder.dielectric_resistance, ladder.dielectric_capacitance)):
            lines.append(f"R{name}_g{k} {node} {name}_g{k} {_value(2 * r)}")
            lines.append(f"C{name}_g{k} {name}_g{k} 0 {_value(c / 2)}")
        nodes.append((node, ladder.mutual_capacitance / 2))

    def cells(name, start, end):
        own = ladder.cell_capacitance
        mutual = ladder.capacitive_coupling * own
        ground = own - neighbours * mutual
        chain = [start] + [f"{name}_{k}" for k in range(1, ladder.cells)] + [end]
        for k, node in enumerate(chain):
            share = 0.5 if k in (0, ladder.cells) else 1.0
            lines.append(f"C{name}_{k} {node} 0 {_value(share * ground)}")
            nodes.append((node, share * mutual))
        for k in range(ladder.cells):
            lines.append(f"L{name}_{k} {chain[k]} {chain[k + 1]} {_value(ladder.cell_inductance)}")
            inductors.append((f"L{name}_{k}", ladder.inductive_coupling))

    for index in range(1, ladder.sections + 1):
        start = near if index == 1 else f"{prefix}a{index}"
        end = far if index == ladder.sections else f"{prefix}b{index}"

        # loss section
        shunt(f"{prefix}a{index}", start)
        series(f"{prefix}s{index}", start, end)
        shunt(f"{prefix}b{index}", end)

        # lossless cells to the next section
        if index < ladder.sections:
            cells(f"{prefix}j{index}", end, f"{prefix}a{index + 1}")
    return lines, inductors, nodes


def _couple(victim, aggressor, number):
    lines = []
    inductors_v, nodes_v = victim
    inductors_a, nodes_a = aggressor
    for index, ((lv, k), (la, _)) in enumerate(zip(inductors_v, inductors_a)):
        lines.append(f"K{number}_{index} {lv} {la} {_value(k)}")

    # merge the mutual capacitors where a cell chain meets a loss section
    mutual = {}
    for (nv, c), (na, _) in zip(nodes_v, nodes_a):
        mutual[(nv, na)] = mutual.get((nv, na), 0.0) + c
    for index, ((nv, na), c) in enumerate(mutual.items()):
        lines.append(f"C{number}_m{index} {nv} {na} {_value(c)}")
    return lines


def _share(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < 0.2:
        raise ValueError(f"{name} coupling must be a share from 0 to 0.2, got {value!r}")
    return float(value)


def netlist(loss_db=LOSS_DB, inductive=INDUCTIVE_COUPLING, capacitive=CAPACITIVE_COUPLING):
    """Both channel subcircuits as SPICE text."""
    inductive = _share("inductive", inductive)
    capacitive = _share("capacitive", capacitive)
    ladder = design(loss_db, inductive, capacitive)
    sections = ladder.sections
    head = [
        "* bench channel, generated by dqslice/channel.py (python3 -m dqslice.channel), do not edit",
        f"* {IMPEDANCE:g} ohm trace, {LENGTH_MM:g} mm, {LENGTH_MM * DELAY_PS_PER_MM:g} ps, "
        f"{loss_db:.2f} dB insertion loss at {LOSS_FREQUENCY / 1e9:g} GHz (|S21| between {IMPEDANCE:g} ohm ports)",
        f"* {sections} RLGC sections ({ladder.ladder_delay * 1e12:g} ps in all), joined by "
        f"{ladder.cells} lossless LC cells of {ladder.segment_delay / ladder.cells * 1e12:.4g} ps, "
        f"loss scale {ladder.scale:.4f}",
        f"* neighbours coupled along the whole trace with {inductive:.0%} mutual L and "
        f"{capacitive:.0%} mutual C",
        "* nominal at every corner, pads not included",
        "",
    ]

    # uncoupled copy
    body, _, _ = _line("", "c", "d", ladder)
    single = [".subckt channel_single c d", *body, ".ends channel_single", ""]

    # three lines, each neighbour coupled to dq only
    coupled = [".subckt channel c_ag1 c_dq c_ag2 d_ag1 d_dq d_ag2"]
    parts = {}
    for tag in LINES["coupled"]:
        body, inductors, nodes = _line(tag, f"c_{tag}", f"d_{tag}", ladder)
        coupled += body
        parts[tag] = (inductors, nodes)
    coupled += _couple(parts["dq"], parts["ag1"], 1)
    coupled += _couple(parts["dq"], parts["ag2"], 2)
    coupled += [".ends channel", ""]
    return "\n".join(head + single + coupled)


def _folder(folder, name):
    folder = Path(folder) if folder else spice.ROOT / "build" / "channel" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def _deck(title, corner, text, body):
    return "\n".join([title, spice.header_text(corner), text, *body, ".end", ""])


def _read_columns(path, vectors):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * vectors:
        raise spice.SpiceError(f"{path}: {data.shape[1]} columns, expected {3 * vectors}")
    return data[:, 0], data[:, 1::3] + 1j * data[:, 2::3]


def sparameters(kind="single", loss_db=LOSS_DB, corner="tt", fmax=100e9, points=4001,
                folder=None, text=None):
    """S parameters of a channel subcircuit in a 40 ohm system, from an ngspice .ac run."""
    import skrf

    if kind not in PORTS:
        raise ValueError(f"unknown channel kind {kind!r}")
    ports = PORTS[kind]
    subckt = "channel_single" if kind == "single" else "channel"
    text = netlist(loss_db) if text is None else text

    # one copy per driven port, every port 40 ohm
    body, vectors = [], []
    for drive, _ in enumerate(ports):
        nodes = [f"p{drive}_{name}" for name in ports]
        body.append(f"X{drive} {' '.join(nodes)} {subckt}")
        for index, node in enumerate(nodes):
            if index == drive:
                body.append(f"V{drive} s{drive} 0 dc 0 ac 1")
                body.append(f"R{drive}_{index} s{drive} {node} {_value(IMPEDANCE)}")
            else:
                body.append(f"R{drive}_{index} {node} 0 {_value(IMPEDANCE)}")
            vectors.append(f"v({node})")
    body += [".control", f"ac lin {points} 0 {_value(fmax)}", "wrdata sparameters.txt " + " ".join(vectors),
             "echo \"ac_done = 1\"", ".endc"]

    folder = _folder(folder, f"sparameters_{kind}_{corner}")
    (folder / "sparameters.txt").unlink(missing_ok=True)
    figures, _ = spice.run(_deck(f"channel {kind} S parameters", corner, text, body), folder, "sparameters")
    if figures.get("ac_done") != 1:
        raise spice.SpiceError("channel .ac run did not finish")
    frequency, voltage = _read_columns(folder / "sparameters.txt", len(vectors))

    # S = 2 V / Vs - identity, column per driven port
    count = len(ports)
    s = 2 * voltage.reshape(len(frequency), count, count).transpose(0, 2, 1)
    s -= np.eye(count)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s,
                        z0=IMPEDANCE, name=f"{subckt} {loss_db:g} dB")


@dataclass
class Pulse:
    time: np.ndarray
    ports: dict
    amplitude: float
    width: float
    rise: float
    delay: float


def pulse_source(amplitude=1.0, width=UI, rise=10e-12, delay=100e-12):
    """ngspice PULSE arguments of one UI whose 50 % points are width apart."""
    if not 0 < rise < width:
        raise ValueError("pulse rise must be positive and shorter than the pulse")
    return (f"pulse(0 {_value(amplitude)} {_value(delay)} {_value(rise)} {_value(rise)} "
            f"{_value(width - rise)} 1)")


def pulse_response(kind="single", drive=None, pads=False, loss_db=LOSS_DB, corner="tt",
                   stop=4e-9, step=0.25e-12, rise=10e-12, amplitude=1.0, delay=100e-12,
                   width=UI, folder=None, text=None):
    """Port voltages for one pulse (one UI unless told) from a 40 ohm source, every other port 40 ohm."""
    if kind not in PORTS:
        raise ValueError(f"unknown channel kind {kind!r}")
    ports = PORTS[kind]
    drive = drive or ("c" if kind == "single" else "c_dq")
    if drive not in ports:
        raise ValueError(f"{drive!r} is not a port of {kind}")
    subckt = "channel_single" if kind == "single" else "channel"
    text = netlist(loss_db) if text is None else text

    # source, loads and optional pads
    body = [f"X1 {' '.join(ports)} {subckt}",
            f"Vsrc src 0 {pulse_source(amplitude, width, rise, delay)}",
            f"Rsrc src {drive} {_value(IMPEDANCE)}"]
    body += [f"Rload_{port} {port} 0 {_value(IMPEDANCE)}" for port in ports if port != drive]
    if pads:
        body += [f"Cpad_{port} {port} 0 {_value(PAD_CAP)}" for port in ports]
    vectors = " ".join(f"v({port})" for port in ports)
    body += [".control", f"tran {_value(step)} {_value(stop)} 0 {_value(step)}",
             f"linearize {vectors}", f"wrdata pulse.txt {vectors}", "echo \"tran_done = 1\"", ".endc"]

    folder = _folder(folder, f"pulse_{kind}_{drive}_{'pads' if pads else 'bare'}_{corner}")
    (folder / "pulse.txt").unlink(missing_ok=True)
    figures, _ = spice.run(_deck(f"channel {kind} pulse", corner, text, body), folder, "pulse")
    if figures.get("tran_done") != 1:
        raise spice.SpiceError("channel transient did not finish")
    data = np.loadtxt(folder / "pulse.txt", ndmin=2)
    if data.shape[1] != 2 * len(ports):
        raise spice.SpiceError(f"pulse.txt has {data.shape[1]} columns, expected {2 * len(ports)}")
    return Pulse(time=data[:, 0], ports={port: data[:, 2 * i + 1] for i, port in enumerate(ports)},
                 amplitude=amplitude, width=width, rise=rise, delay=delay)


def with_pads(network, capacitance=PAD_CAP):
    """Two-port with a shunt pad capacitor at each end."""
    import skrf

    media = skrf.media.DefinedGammaZ0(frequency=network.frequency, z0=IMPEDANCE)
    pad = media.shunt_capacitor(capacitance)
    return pad ** network ** pad


def fft_pulse(network, time, source=0, load=1, amplitude=1.0, width=UI, rise=10e-12,
              delay=100e-12):
    """Voltage at the load port for the PULSE of pulse_source, from S parameters.

    The network's frequencies must run evenly from 0 Hz. Source and load are its
    reference impedance, so the transfer from source voltage to load is S/2.
    """
    frequency = network.frequency.f
    spacing = np.diff(frequency)
    if frequency[0] != 0 or not np.allclose(spacing, spacing[0], rtol=1e-6):
        raise ValueError("fft_pulse needs frequencies evenly spaced from 0 Hz")
    df = spacing[0]

    # trapezoid spectrum, centred between its 50 % points
    centre = delay + rise + (width - rise) / 2
    spectrum = (amplitude * width * np.sinc(frequency * width) * np.sinc(frequency * rise)
                * np.exp(-2j * np.pi * frequency * centre))
    response = network.s[:, load, source] / 2 * spectrum

    # inverse transform onto the requested times
    count = 2 * (len(frequency) - 1)
    samples = np.fft.irfft(response, n=count) * count * df
    grid = np.arange(count) / (count * df)
    return np.interp(time, grid, samples)


@dataclass
class PulseMatch:
    peak_error: float
    shape_error: float
    peak_shift: float

    def within(self, peak=0.02, shape=0.01, shift=5e-12):
        return self.peak_error <= peak and self.shape_error <= shape and abs(self.peak_shift) <= shift


def compare_pulses(time, measured, reference):
    """Relative peak error, rms difference over the reference peak, and peak time shift."""
    time, measured, reference = (np.asarray(x, dtype=float) for x in (time, measured, reference))
    if not (time.shape == measured.shape == reference.shape) or time.size < 10:
        raise ValueError("pulses must be sampled on one shared time grid of 10 points or more")
    if not np.all(np.isfinite(measured)) or not np.all(np.isfinite(reference)):
        raise ValueError("pulses must be finite")
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise ValueError("reference pulse is zero")
    peak_error = abs(np.max(np.abs(measured)) - peak) / peak
    shape_error = np.sqrt(np.mean((measured - reference) ** 2)) / peak
    peak_shift = time[np.argmax(np.abs(measured))] - time[np.argmax(np.abs(reference))]
    return PulseMatch(peak_error, shape_error, peak_shift)


def plot_loss(path, loss_db=LOSS_DB):
    """Insertion loss to 16 GHz, with and without the pads, from the ngspice .ac run."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    network = sparameters("single", loss_db, fmax=16e9, points=641)
    frequency = network.frequency.f / 1e9
    bare = insertion_loss_db(network.s[:, 1, 0])
    padded = insertion_loss_db(with_pads(network).s[:, 1, 0])

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(frequency, bare, label="trace")
    axes.plot(frequency, padded, "--", label="trace and 200 fF pads")
    axes.plot([LOSS_FREQUENCY / 1e9], [loss_db], "o", color="black")
    axes.annotate(f"{loss_db:.1f} dB at 4 GHz", (LOSS_FREQUENCY / 1e9, loss_db),
                  xytext=(6, -12), textcoords="offset points", fontsize=8)
    axes.set_xlim(0, 16)
    axes.invert_yaxis()
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss (dB, 40 ohm)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.text(0.99, 0.01, "generated by dqslice.channel.plot_loss from ngspice .ac",
                fontsize=6, ha="right", color="gray")
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": "dqslice.channel.plot_loss"})
    plt.close(figure)
    return path


def report(corner="tt", loss_db=LOSS_DB, folder=None):
    """Figures of the channel at one corner's header, from ngspice .ac and transient runs."""
    folder = Path(folder) if folder else spice.ROOT / "build" / "channel" / f"report_{corner}"
    figures = {}

    # loss and return loss
    network = sparameters("single", loss_db, corner, folder=folder / "single")
    frequency = network.frequency.f
    for target in (2e9, 4e9, 8e9, 16e9):
        index = int(np.argmin(np.abs(frequency - target)))
        figures[f"channel_loss_db_{target / 1e9:g}ghz"] = insertion_loss_db(network.s[index, 1, 0])
    band = frequency <= 8e9
    figures["channel_return_loss_db_8ghz"] = -20 * np.log10(np.max(np.abs(network.s[band, 0, 0])))

    # pulse with pads, against the FFT of S21
    pulse = pulse_response("single", pads=True, loss_db=loss_db, corner=corner, folder=folder / "pulse")
    response = pulse.ports["d"]
    reference = fft_pulse(with_pads(network), pulse.time, rise=pulse.rise, delay=pulse.delay)
    match = compare_pulses(pulse.time, response, reference)
    peak = int(np.argmax(response))
    samples = int(round(UI / (pulse.time[1] - pulse.time[0])))
    figures["pulse_peak_v"] = response[peak]
    figures["pulse_delay_ps"] = 1e12 * (pulse.time[peak] - (pulse.delay + pulse.rise / 2 + UI / 2))
    for cursor in (-1, 1, 2, 3):
        figures[f"pulse_cursor_{cursor:+d}_v".replace("+", "post").replace("-", "pre")] = \
            response[peak + cursor * samples]
    figures["pulse_fft_peak_error"] = match.peak_error
    figures["pulse_fft_shape_error"] = match.shape_error

    # crosstalk of aggressor 1 onto dq, a VDDQ step with the bench DRAM's edge and pads
    vddq = spice.corners()[corner]["params"]["vddq"]
    step = pulse_response("coupled", drive="c_ag1", pads=True, loss_db=loss_db, corner=corner,
                          rise=DRAM_EDGE, amplitude=vddq, width=2.5e-9, stop=3e-9, step=0.5e-12,
                          folder=folder / "crosstalk")
    early = step.time <= step.delay + 600e-12
    figures["next_mv"] = 1e3 * np.max(step.ports["c_dq"][early])
    arrival = (step.time >= step.delay + 200e-12) & (step.time <= step.delay + 700e-12)
    far = step.ports["d_dq"][arrival]
    figures["fext_mv"] = 1e3 * far[np.argmax(np.abs(far))]

    # size of the subcircuits in the simulator's matrix
    text = netlist(loss_db)
    for subckt in ("channel", "channel_single"):
        figures[f"{subckt}_unknowns"] = unknowns(text, subckt)
    return figures


def unknowns(text, subckt):
    """Nodes and inductor branch currents that a subcircuit adds to the circuit matrix."""
    nodes, branches, inside, found = set(), 0, False, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
            found = found or inside
            ports = set(words[2:])
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0].upper() in "RLC":
            nodes.update(words[1:3])
            branches += words[0][0].upper() == "L"
        elif inside and words[0][0].upper() != "K":
            raise ValueError(f"{subckt}: no count for element {words[0]}")
    if not found:
        raise ValueError(f"no subcircuit {subckt}")
    return len(nodes - ports - {"0"}) + branches


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the bench channel subcircuits.")
    parser.add_argument("--loss-db", type=float, default=LOSS_DB,
                        help="insertion loss of the trace at 4 GHz between 40 ohm ports")
    parser.add_argument("--plot", type=Path, help="write the insertion loss plot here instead")
    parser.add_argument("--report", action="store_true",
                        help="run the channel at one corner and print its figures instead")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    args = parser.parse_args(argv)

    # plot, report or netlist
    if args.plot:
        print(f"wrote {plot_loss(args.plot, args.loss_db)}")
    elif args.report:
        print(f"channel at {args.corner}, {args.loss_db:g} dB, ngspice .ac and transient", flush=True)
        for name, value in report(args.corner, args.loss_db).items():
            print(f"{name} = {value:.6g}")
    else:
        sys.stdout.write(netlist(args.loss_db))
    return 0


if __name__ == "__main__":
    sys.exit(main())
