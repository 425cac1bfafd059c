"""Read equaliser candidates judged on the model files, before the circuit is designed.

This is a study on the link model, not on transistors. A candidate is a continuous-time
linear equaliser between the DQ pad and the two samplers, with a DC gain G, one zero and
two poles:

    H(f) = G (1 + j f/fz) / ((1 + j f/fp1) (1 + j f/fp2))

Every voltage is referred to the pad, as the model will refer it once the equaliser is
built (its DC gain measured on transistors), so the read pulses at the pad (the victim and
both aggressors) are multiplied by H/G, whose DC gain is one, and the samplers' offsets are
divided by G. The receiver noise at the pad is taken at the plan's cap for the equaliser and
the samplers together. What the study leaves out: the equaliser's own offset, which is
common to both samplers and which the per-bit VREF trains out; the kick that is left after
the samplers' isolation; compression; and the pulses' change when the samplers' 33 fF
leave the pad.

Each candidate is judged where the logic trains the judged strobe parts on the model
(3 sigma of the draws to each side), as the margin rows are, and its reach is the largest
trace loss at which both trained parts keep positive margins. The model's best point is
printed beside it.
"""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import model, spice, training
from .training import at_loss, trained, trained_reach

# the plan's cap on the equaliser's and the samplers' noise together, referred to the pad
NOISE_CAP_MV_RMS = 1.0
BOOST_HZ = 4e9
DATA = Path(__file__).resolve().parent / "data"


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Candidate:
    """An equaliser transfer: DC gain, zero and two poles in GHz."""

    name: str
    gain: float
    zero_ghz: float
    poles_ghz: tuple

    def __post_init__(self):
        values = [self.gain, self.zero_ghz, *self.poles_ghz]
        if len(self.poles_ghz) != 2 or not all(math.isfinite(v) and v > 0 for v in values):
            raise StudyError(f"candidate {self.name}: gain, zero and two poles must be positive")

    def ratio(self, frequency):
        """H(f)/G, the transfer of unity DC gain that the pad-referred pulses take."""
        jf = 1j * np.asarray(frequency, dtype=float) / 1e9
        value = 1 + jf / self.zero_ghz
        for pole in self.poles_ghz:
            value = value / (1 + jf / pole)
        return value

    def boost_db(self, frequency=BOOST_HZ):
        return float(20 * np.log10(abs(self.ratio(frequency))))


FLAT = Candidate("none", 1.0, 1e6, (1e6, 1e6))


def candidates():
    """The flat receiver of today and a grid of zeros, first poles and DC gains."""
    grid = [FLAT]
    for gain in (1.5, 2.0):
        for zero in (1.5, 2.0, 2.5):
            for pole in (4.0, 6.0):
                grid.append(Candidate(f"G{gain:g} z{zero:g} p{pole:g}", gain, zero, (pole, 16.0)))
    return grid


def equalised(data, candidate):
    """A model file's tables with the candidate between the pad and the samplers."""
    data = json.loads(json.dumps(data))
    pulses, sampler = data.get("pulses"), data.get("sampler")
    if not isinstance(pulses, dict) or not isinstance(sampler, dict):
        raise StudyError("the model file has no read pulses or sampler tables")
    training.filter_read_pulses(pulses, candidate.ratio)
    for name in ("offset_e_mv", "offset_o_mv"):
        sampler[name] = [value / candidate.gain for value in sampler[name]]
    sampler["offset_diff_3sigma_mv"] = sampler["offset_diff_3sigma_mv"] / candidate.gain
    if candidate is not FLAT:
        sampler["noise_mv_rms"] = NOISE_CAP_MV_RMS
    return data


def study(corner, chosen, folder, reach=False, log=print):
    """Rows of the study at one corner, from its committed model file."""
    path = DATA / f"model_{corner}.json"
    if not path.is_file():
        raise StudyError(f"no model file {path}")
    data = json.loads(path.read_text())
    rows = []
    for candidate in chosen:
        where = Path(folder) / corner / candidate.name.replace(" ", "_")
        row = dict(corner=corner, candidate=candidate.name, gain=candidate.gain,
                   boost_db=candidate.boost_db())
        with_candidate = equalised(data, candidate)
        try:
            row.update(trained(with_candidate, where))
        except training.BringupError as error:
            row["failed"] = str(error)
        if reach and "failed" not in row:
            row["reach_db"] = trained_reach(with_candidate, where / "reach").reach_db
        log(format_row(row))
        rows.append(row)
    return rows


def format_row(row):
    head = f"{row['corner']:<3} {row['candidate']:<16} boost {row['boost_db']:5.2f} dB"
    if "failed" in row:
        return f"{head}  failed: {row['failed']}"
    text = (f"{head}  eye {row['eye_mv']:6.1f} mV {row['eye_ui']:.3f} UI  trained {row['margin_mv']:6.2f} mV "
            f"{row['margin_ui']:.3f} UI  best {row['best_mv']:6.2f} mV {row['best_ui']:.3f} UI")
    if "reach_db" in row:
        text += f"  reach {row['reach_db']:.2f} dB"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge read equaliser candidates on the model files.")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--candidates", help="names to run, comma-separated (default: all)")
    parser.add_argument("--reach", action="store_true", help="also search each candidate's trained reach")
    parser.add_argument("--folder", type=Path, default=spice.ROOT / "build" / "ctle_study")
    parser.add_argument("--json", type=Path, help="write the rows here")
    args = parser.parse_args(argv)
    grid = candidates()
    if args.candidates:
        names = [name.strip() for name in args.candidates.split(",")]
        unknown = sorted(set(names) - {candidate.name for candidate in grid})
        if unknown:
            parser.error(f"unknown candidates: {', '.join(unknown)}")
        grid = [candidate for candidate in grid if candidate.name in names]
    rows = []
    try:
        for corner in args.corners.split(","):
            rows += study(corner.strip(), grid, args.folder, reach=args.reach)
    except (StudyError, training.TrainingError, model.ModelError) as error:
        print(f"ctle_study: failed: {error}", flush=True)
        return 1
    if args.json:
        args.json.write_text(json.dumps(rows, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
