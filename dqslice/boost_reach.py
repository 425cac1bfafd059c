"""Reach at every boost code"""

import argparse
import json
import sys
from pathlib import Path

from . import common, logicbench, model, pulses, spice, training

CODES = range(4)


def boosted(data, pulse_set, code):
    """A model file's tables with the read pulses taken at another boost code."""
    data = json.loads(json.dumps(data))
    if not data.get("ctle"):
        raise training.TrainingError("the model file holds no read equaliser")
    referred = pulses.referred(pulse_set, data["ctle"]["dc_gain"])
    link = model.LinkModel(referred, data["zq"], data["strobe"], data["sampler"], data["corner_params"],
                           ctle=dict(data["ctle"], boost_code=code))
    return link


def corner_rows(corner, folder, log=print):
    """Pulses on transistors at each boost code, then the reach where the logic trains and at
    the best point, on the corner's model file with every other table as measured."""
    folder = Path(folder)
    source = logicbench.DATA / f"model_{corner}.json"
    data = training.load(source)
    zq = logicbench.bringup(source, folder / "zq", 1, zq_only=True)
    header, cells = spice.header_text(corner), spice.cells_text()
    rows = []
    for code in CODES:
        log(f"boost_reach: {corner}, boost code {code}, pulses at ZQ codes {zq.pu_code}/{zq.pd_code}")
        pulse_set = pulses.extract(header, cells, folder / f"code{code}" / "pulses", zq.pu_code, zq.pd_code,
                                   log=log, boost=code)
        link = boosted(data, pulse_set, code)
        (folder / f"code{code}").mkdir(parents=True, exist_ok=True)
        path = link.to_json(folder / f"code{code}" / "model.json")
        reach = training.trained_reach(path, folder / f"code{code}" / "reach", parallel=True, log=log)
        eye = link.pda_eye()
        rows.append(dict(corner=corner, code=code, eye_mv=eye.height * 1e3, eye_ui=eye.width_ui,
                         reach_db=reach.reach_db, reach_best_point_db=link.reach_db()))
        log(f"boost_reach: {corner} code {code}: eye {rows[-1]['eye_mv']:.1f} mV, reach {reach.reach_db:.2f} dB "
            f"trained, {rows[-1]['reach_best_point_db']:.2f} dB at the best point")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reach at every boost code on the model files.")
    parser.add_argument("--corner", action="append", choices=("tt", "ss", "ff"))
    parser.add_argument("--folder", type=Path, default=spice.ROOT / "build" / "boost_reach")
    parser.add_argument("--json", type=Path)
    args = parser.parse_args(argv)
    rows = []
    for corner in args.corner or ("tt", "ss", "ff"):
        rows += corner_rows(corner, args.folder / corner)
    for row in rows:
        print(f"boost_reach_{row['corner']}_code{row['code']}_db = {row['reach_db']:.4g}")
        print(f"boost_reach_best_point_{row['corner']}_code{row['code']}_db = {row['reach_best_point_db']:.4g}")
        print(f"boost_eye_{row['corner']}_code{row['code']}_mv = {row['eye_mv']:.4g}")
    if args.json:
        args.json.write_text(json.dumps(rows, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
