"""Read equaliser study on the model files"""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import model, spice, training
from .training import trained, trained_reach

DATA = Path(__file__).resolve().parent / "data"
DECK = spice.ROOT / "benches" / "pmos_gm_dc.sp"
BOOST_HZ = 4e9
BOLTZMANN = 1.380649e-23

# stage bias, load and noise
LOAD_V = 0.12
BIAS_MA = 0.6
FINS = (100, 150, 250)
STUDY_FINS = 250
LOAD_FF = 80.0
EXCESS_NOISE = 1.0
SAMPLER_NOISE_MV = 1.0

# candidate frequencies are given at ss, where the load pole sits at 10 GHz
DESIGN_CORNER = "ss"
LOAD_POLE_GHZ = 10.0


class StudyError(RuntimeError):
    pass


# Device figures

@dataclass(frozen=True)
class Device:
    gm_id: float
    gds_id: float
    gate_ff: float = None

    def peak_gain(self, load_v=LOAD_V):
        """Peak gain gm RL of a pair with resistor loads to VSS that hold load_v."""
        return self.gm_id * load_v / (1 + self.gds_id * load_v)


def device_figures(text):
    """gm/Id and gds/Id at each fin count from the DC deck's log, checked against the
    device's own operating point."""
    figures = spice.parse_figures(text)
    devices = {}
    for fins in FINS:
        names = [f"{kind}_fins{fins}" for kind in ("gm_id", "gds_id", "op_gm_id", "op_gds_id", "id_ma", "cgg_ff")]
        missing = [name for name in names if name not in figures]
        if missing:
            raise StudyError(f"the DC run printed no {', '.join(missing)}")
        gm_id, gds_id, op_gm_id, op_gds_id, current, gate_ff = (figures[name] for name in names)
        if abs(current - BIAS_MA) > 0.01 * BIAS_MA:
            raise StudyError(f"{fins} fins carry {current:.4g} mA at the found gate, not {BIAS_MA} mA")
        if not 3 <= gm_id <= 40 or not 0.05 <= gds_id <= 5:
            raise StudyError(f"{fins} fins: gm/Id {gm_id:.4g} or gds/Id {gds_id:.4g} V^-1 out of range")
        for swept, own, name in ((gm_id, op_gm_id, "gm/Id"), (gds_id, op_gds_id, "gds/Id")):
            if abs(swept - own) > 0.02 * abs(own):
                raise StudyError(f"{fins} fins: swept {name} {swept:.4g} against {own:.4g} at the operating point")
        devices[fins] = Device(gm_id, gds_id, gate_ff)
    return devices


def run_device(corner, folder, log=print):
    """The DC run of pmos_lvt at a corner, printed, as a Device for each fin count."""
    if corner not in spice.corners():
        raise StudyError(f"no corner {corner}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(spice.header_text(corner))
    try:
        result = spice.run(DECK.read_text(), folder, "pmos_gm_dc", log=log)
    except spice.SpiceError as error:
        raise StudyError(f"DC run at {corner}: {error}") from None
    devices = device_figures(result.log)
    for fins, device in devices.items():
        log(f"{corner:<3} pmos_lvt {fins:3d} fins at {BIAS_MA} mA: gm/Id {device.gm_id:6.2f} V^-1, "
            f"gds/Id {device.gds_id:5.3f} V^-1, peak gain {device.peak_gain():.3f} at {LOAD_V} V, "
            f"Cgg {device.gate_ff:.2f} fF")
    return devices


# Transfers

@dataclass(frozen=True)
class Stage:
    """One degenerated pair: DC gain, zero, source pole and load pole in GHz."""

    gain: float
    zero_ghz: float
    pole_ghz: float
    load_pole_ghz: float

    def __post_init__(self):
        values = (self.gain, self.zero_ghz, self.pole_ghz, self.load_pole_ghz)
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise StudyError(f"stage {self}: gain, zero and poles must be positive")

    def transfer(self, frequency):
        jf = 1j * np.asarray(frequency, dtype=float) / 1e9
        return self.gain * (1 + jf / self.zero_ghz) / ((1 + jf / self.pole_ghz) * (1 + jf / self.load_pole_ghz))

    @property
    def peak_gain(self):
        return self.gain * self.pole_ghz / self.zero_ghz


@dataclass(frozen=True)
class Transfer:
    """A candidate at one corner: its stages and the noise at the pad."""

    name: str
    stages: tuple
    noise_mv: float

    @property
    def gain(self):
        return float(np.prod([stage.gain for stage in self.stages]))

    def ratio(self, frequency):
        """H(f)/G, the transfer of unity DC gain that the pad-referred pulses take."""
        value = np.ones(np.shape(frequency), dtype=complex)
        for stage in self.stages:
            value = value * stage.transfer(frequency)
        return value / self.gain

    def boost_db(self, frequency=BOOST_HZ):
        return float(20 * np.log10(abs(self.ratio(frequency))))


FLAT = Transfer("none", (), SAMPLER_NOISE_MV)


def load_noise_mv(peak_gain, temp_c, load_ff=LOAD_FF):
    """Differential rms noise on one stage's loads: kT/C on each side, raised by the pair's
    own noise in the ratio 1 + gamma gm RL."""
    kelvin = temp_c + 273.15
    return 1e3 * math.sqrt(2 * BOLTZMANN * kelvin * (1 + EXCESS_NOISE * peak_gain) / (load_ff * 1e-15))


def shaped_power(stage, later):
    """Share of a stage's load noise power that reaches the output through the later stages.

    The load noise has the load pole's Lorentzian spectrum, which each later stage shapes by
    its own |H|^2.
    """
    frequency = np.geomspace(1e6, 1e13, 20000)
    spectrum = 1 / (1 + (frequency / (stage.load_pole_ghz * 1e9)) ** 2)
    weight = np.ones_like(frequency)
    for after in later:
        weight = weight * np.abs(after.transfer(frequency)) ** 2
    return float(np.trapezoid(spectrum * weight, frequency) / np.trapezoid(spectrum, frequency))


def pad_noise_mv(stages, temp_c, load_ff=LOAD_FF, sampler_mv=SAMPLER_NOISE_MV):
    """sqrt(n_ctle^2 + (sampler/G)^2), every stage's load noise referred to the pad by G."""
    gain = float(np.prod([stage.gain for stage in stages]))
    output = 0.0
    for index, stage in enumerate(stages):
        own = load_noise_mv(stage.peak_gain, temp_c, load_ff)
        output += own ** 2 * shaped_power(stage, stages[index + 1:])
    return math.sqrt(output / gain ** 2 + (sampler_mv / gain) ** 2)


# Candidates

@dataclass(frozen=True)
class CornerFigures:
    name: str
    temp_c: float
    peak_gain: float
    spread: float


def corner_figures(corner, device):
    """A corner's temperature, stage peak gain and RC speed-up against the design corner."""
    table = spice.corners()

    def rc(name):
        params = table[name].get("params", {})
        return float(params.get("res_scale", 1.0)) * float(params.get("cap_scale", 1.0))

    if corner not in table:
        raise StudyError(f"no corner {corner}")
    return CornerFigures(corner, float(table[corner]["temp"]), device.peak_gain(), rc(DESIGN_CORNER) / rc(corner))


@dataclass(frozen=True)
class Candidate:
    """Stages given at ss as (zero in GHz, first pole over zero), each with a 10 GHz load pole.

    A lumped candidate is one zero and two poles with its DC gain and noise given at ss, as
    the plan states its point; count says how many stages its gain stands for.
    """

    name: str
    stages: tuple
    lumped_gain: float = None
    lumped_noise_mv: float = None
    count: int = 1

    def at(self, corner, design):
        """The transfer at a corner, from that corner's and the design corner's figures."""
        frequency = corner.spread
        if self.lumped_gain is not None:
            (zero, ratio), = self.stages
            gain = self.lumped_gain * (corner.peak_gain / design.peak_gain) ** self.count
            stage = Stage(gain, zero * frequency, zero * ratio * frequency, LOAD_POLE_GHZ * frequency)
            return Transfer(self.name, (stage,), self.lumped_noise_mv)
        stages = tuple(Stage(corner.peak_gain / ratio, zero * frequency, zero * ratio * frequency,
                             LOAD_POLE_GHZ * frequency) for zero, ratio in self.stages)
        return Transfer(self.name, stages, pad_noise_mv(stages, corner.temp_c))


FLAT_CANDIDATE = Candidate("none", ())
PLAN = Candidate("plan 2x lumped", ((1.2, 2.5),), lumped_gain=0.85, lumped_noise_mv=1.5, count=2)


def candidates():
    """The flat receiver, one-stage and two-stage candidates and the plan's lumped point."""
    grid = [FLAT_CANDIDATE]
    for zero in (1.2, 1.5):
        for ratio in (2.0, 2.5):
            grid.append(Candidate(f"1x z{zero:g} r{ratio:g}", ((zero, ratio),)))
    grid.append(PLAN)
    for zero in (1.2, 1.5):
        for ratio in (1.35, 1.45):
            grid.append(Candidate(f"2x z{zero:g} r{ratio:g}", ((zero, ratio), (zero, ratio))))
    for first, second in ((1.6, 1.3), (1.7, 1.2)):
        grid.append(Candidate(f"2x z1.2 r{first:g}/{second:g}", ((1.2, first), (1.2, second))))
    return grid


def realised(candidate, corner, design):
    return FLAT if candidate is FLAT_CANDIDATE else candidate.at(corner, design)


# Model tables

def equalised(data, transfer):
    """A model file's tables with the transfer between the pad and the samplers."""
    data = json.loads(json.dumps(data))
    pulses, sampler = data.get("pulses"), data.get("sampler")
    if not isinstance(pulses, dict) or not isinstance(sampler, dict):
        raise StudyError("the model file has no read pulses or sampler tables")
    if data.get("ctle"):
        raise StudyError("the model file's read pulses and sampler offsets are already taken through the "
                         "read equaliser, and the study needs those of the flat receiver")
    if transfer is FLAT:
        return data
    training.filter_read_pulses(pulses, transfer.ratio)
    gain = transfer.gain
    for name in ("offset_e_mv", "offset_o_mv"):
        sampler[name] = [value / gain for value in sampler[name]]
    sampler["offset_diff_3sigma_mv"] = sampler["offset_diff_3sigma_mv"] / gain
    sampler["noise_mv_rms"] = transfer.noise_mv
    return data


# Study

def describe(transfer):
    return "; ".join(f"G {stage.gain:.3f} z {stage.zero_ghz:.2f} p {stage.pole_ghz:.2f} "
                     f"p2 {stage.load_pole_ghz:.1f} GHz" for stage in transfer.stages) or "flat"


def study(corner, chosen, folder, reach=(), log=print):
    """Rows of the study at one corner, from its committed model file."""
    path = DATA / f"model_{corner}.json"
    if not path.is_file():
        raise StudyError(f"no model file {path}")
    data = training.load(path)
    folder = Path(folder)
    devices = run_device(corner, folder / corner / "device", log)
    design_devices = devices if corner == DESIGN_CORNER else run_device(
        DESIGN_CORNER, folder / corner / "device_design", lambda text: None)
    here = corner_figures(corner, devices[STUDY_FINS])
    design = corner_figures(DESIGN_CORNER, design_devices[STUDY_FINS])
    rows = []
    for candidate in chosen:
        transfer = realised(candidate, here, design)
        where = folder / corner / re.sub(r"[^\w.]+", "_", candidate.name)
        row = dict(corner=corner, candidate=candidate.name, gain=transfer.gain, boost_db=transfer.boost_db(),
                   noise_mv=transfer.noise_mv, stages=describe(transfer))
        with_candidate = equalised(data, transfer)
        try:
            row.update(trained(with_candidate, where, parallel=True))
        except training.BringupError as error:
            row["failed"] = str(error)
        if candidate.name in reach:
            found = trained_reach(with_candidate, where / "reach", parallel=True)
            row["reach_db"] = found.reach_db
            row["reach_steps"] = [vars(step) for step in found.steps]
        log(format_row(row))
        rows.append(row)
    return rows


def format_row(row):
    head = (f"{row['corner']:<3} {row['candidate']:<18} G {row['gain']:.3f} boost {row['boost_db']:5.2f} dB "
            f"noise {row['noise_mv']:.2f} mV")
    if "failed" in row:
        text = f"{head}  failed: {row['failed']}"
    else:
        text = (f"{head}  eye {row['eye_mv']:6.1f} mV {row['eye_ui']:.3f} UI  trained {row['margin_mv']:6.2f} mV "
                f"{row['margin_ui']:.3f} UI  best {row['best_mv']:6.2f} mV {row['best_ui']:.3f} UI")
    if "reach_db" in row:
        text += f"  reach {row['reach_db']:.2f} dB"
    return text + f"\n      {row['stages']}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge read equaliser candidates on the model files.")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--candidates", help="names to run, comma-separated (default: all)")
    parser.add_argument("--reach", default="", help="candidates whose trained reach is searched, comma-separated")
    parser.add_argument("--folder", type=Path, default=spice.ROOT / "build" / "ctle_study")
    parser.add_argument("--json", type=Path, help="write the rows here")
    args = parser.parse_args(argv)
    grid = candidates()
    names = {candidate.name for candidate in grid}
    reach = [name.strip() for name in args.reach.split(",") if name.strip()]
    chosen = [name.strip() for name in args.candidates.split(",")] if args.candidates else sorted(names)
    unknown = sorted(set(chosen + reach) - names)
    if unknown:
        parser.error(f"unknown candidates: {', '.join(unknown)}")
    grid = [candidate for candidate in grid if candidate.name in chosen or candidate.name in reach]
    rows = []
    try:
        for corner in args.corners.split(","):
            rows += study(corner.strip(), grid, args.folder, reach=reach)
    except (StudyError, training.TrainingError, model.ModelError) as error:
        print(f"ctle_study: failed: {error}", flush=True)
        return 1
    if args.json:
        args.json.write_text(json.dumps(rows, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
