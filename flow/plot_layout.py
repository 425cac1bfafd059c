"""Routed logic as a small PNG, drawn from the flow's final GDS"""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = Path("results/asap7/dq_ctrl/base/6_final.gds")


# routing layers of the asap7 GDS and their colours, lowest first
ROUTING = [("M2", 20, "#4a90d9"), ("M3", 30, "#3fb950"), ("M4", 40, "#d29922"),
           ("M5", 50, "#db61a2"), ("M6", 60, "#8957e5")]


def draw(gds, output, pixels):
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # draw the routing layers only, so that the cells' own layers do not cover them
    for name, number, colour in ROUTING:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/0@1"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 0
        props.width = 0
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(output), pixels, pixels)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "flow",
                        help="WORK_HOME of the flow run")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "plots" / "flow_layout.png")
    parser.add_argument("--pixels", type=int, default=480)
    arguments = parser.parse_args(argv)
    gds = arguments.folder / GDS
    if not gds.is_file():
        print(f"plot_layout: no {gds}", flush=True)
        return 1
    print(f"plot_layout: {gds} to {arguments.output}", flush=True)
    draw(gds, arguments.output, arguments.pixels)
    return 0


if __name__ == "__main__":
    sys.exit(main())
