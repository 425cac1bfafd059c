"""Run one plain bench deck at one corner"""

import argparse
import resource
import sys
from pathlib import Path

from . import crossings, spice


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a bench deck at one corner.")
    parser.add_argument("deck", type=Path)
    where = parser.add_mutually_exclusive_group()
    where.add_argument("--corner", choices=sorted(spice.corners()))
    where.add_argument("--crossing", choices=sorted(crossings.CROSSINGS))
    parser.add_argument("--wire-scale", type=float, default=1.0)
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--cells", help="comma-separated blocks to include (default: all of circuits/)")
    args = parser.parse_args(argv)

    # pick the corner or crossing header
    name = args.crossing or args.corner or "tt"
    if args.crossing:
        header = crossings.header_text(args.crossing, args.wire_scale)
    else:
        header = spice.header_text(name, args.wire_scale)

    # lay out the run folder
    folder = args.folder or spice.ROOT / "build" / "bench" / args.deck.stem / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(spice.cells_text(args.cells.split(",") if args.cells else None))

    # run and report
    print(f"{args.deck.name} at {name}, run in {folder}", flush=True)
    figures, _ = spice.run(args.deck.read_text(), folder, name=args.deck.stem)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {usage.ru_utime + usage.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
