"""Files a plain bench deck includes"""

import re
from pathlib import Path

from . import channel, spice

# pull-down codes that ZQ calibration finds at each locked corner (blocks bench) and at each
# crossing (lvstl_drv_dc, doc/crossed_corners.rst), because a part is calibrated where it runs
PD_CODES = {"tt": 57, "ss": 100, "ff": 36,
            "ss_cold": 85, "ff_hot_low": 48, "ss_fast_passives": 73, "ff_slow_passives": 51}


def codes_text(corner):
    if corner not in PD_CODES:
        raise spice.SpiceError(f"no calibrated pull-down code for {corner}")
    return f"* calibrated codes at {corner}\n.param pd_code={PD_CODES[corner]}\n"


# files a deck may include beside header.spice and cells.spice, and their writers
SUPPORT = {"channel.spice": lambda corner: channel.netlist(), "codes.spice": codes_text}
INCLUDE = re.compile(r"^\s*\.include\s+[\"']?([\w./-]+?)[\"']?\s*$", re.MULTILINE | re.IGNORECASE)


def support_files(deck, corner):
    """Generated files the deck includes, by name.

    An included file that is neither written here nor beside header.spice and cells.spice
    raises, so a deck never runs against a stale copy left in its folder.
    """
    files = {}
    for name in INCLUDE.findall(deck):
        if name in ("header.spice", "cells.spice"):
            continue
        if name not in SUPPORT:
            raise spice.SpiceError(f"the deck includes {name}, which no writer makes")
        files[name] = SUPPORT[name](corner)
    return files


def write_support(deck, folder, corner):
    for name, text in support_files(deck, corner).items():
        (Path(folder) / name).write_text(text)
