"""Run one plain bench deck at one corner"""

import argparse
import sys
from pathlib import Path

from . import spice


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a bench deck at one corner.")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--wire-scale", type=float, default=1.0)
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--cells", help="comma-separated blocks to include (default: all of circuits/)")
    args = parser.parse_args(argv)

    # lay out the run folder
    folder = args.folder or spice.ROOT / "build" / "bench" / args.deck.stem / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(spice.header_text(args.corner, args.wire_scale))
    (folder / "cells.spice").write_text(spice.cells_text(args.cells.split(",") if args.cells else None))

    # run and report
    print(f"{args.deck.name} at {args.corner}, run in {folder}", flush=True)
    figures, _ = spice.run(args.deck.read_text(), folder, name=args.deck.stem)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
