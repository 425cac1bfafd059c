"""Run one plain bench deck at one corner"""

import argparse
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

    # lay out the run folder and run, as the crossings do
    name = args.crossing or args.corner or "tt"
    folder = args.folder or spice.ROOT / "build" / "bench" / args.deck.stem / name
    cells = spice.cells_text(args.cells.split(",") if args.cells else None)
    print(f"{args.deck.name} at {name}, run in {folder}", flush=True)
    try:
        figures, cpu = crossings.run_bench(args.deck.read_text(), cells, args.deck.stem, name, folder,
                                           args.wire_scale)
    except spice.SpiceError as error:
        print(f"{args.deck.name} at {name} failed after {error.cpu_s:.1f} CPU s: {error}", flush=True)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"ngspice CPU time {cpu:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
