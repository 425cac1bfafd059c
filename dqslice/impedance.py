"""Driver and termination impedance at given codes"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import spice

PAD_VOLT = 0.25
CODES = 128
PARENTS = ("lvstl_drv", "odt")
FIGURES = ("pullup_ohm", "pulldown_ohm", "odt_ohm", "dq_termination_ohm")

POINT_DECK = """driver and termination impedance
.include header.spice
{wire}
.include cells.spice
.option method=gear

* supplies ramped from zero and held until every leg has settled
Vdd vdd 0 pwl(0 0 100p {{vdd}})
Vddq vddq 0 pwl(0 0 100p {{vddq}})
{instances}

.control
tran 5p 600p 0 5p uic
let vq = v(vddq)[length(v(vddq)) - 1]
echo "zq_vddq $&vq"
{prints}
.endc
.end
"""


class ImpedanceError(RuntimeError):
    pass


@dataclass
class Impedance:
    pu_code: int
    pd_code: int
    pullup_ohm: float
    pulldown_ohm: float
    odt_ohm: float
    dq_termination_ohm: float


def code_bits(code):
    return ["vdd" if (code >> bit) & 1 else "0" for bit in range(7)]


def wire_line(header):
    """Nominal wire load unless the header already sets one."""
    if re.search(r"(?im)^\s*\.param\b.*\bwire_scale\s*=", header):
        return ""
    return ".param wire_scale=1"


def point_deck(pu_codes, pd_codes, wire=""):
    """Settled pull-up, pull-down and termination currents at the listed codes, pads at 0.25 V.

    The DQ termination is the driver with oe low and odt_en high, and the odt block is the
    strobe pads' termination.
    """
    lines, prints = [], []
    off = " ".join(code_bits(0))
    for code in pu_codes:
        bits = " ".join(code_bits(code))
        lines.append(f"Xpu{code} vdd vdd 0 {bits} {off} padu{code} vdd vddq 0 lvstl_drv")
        lines.append(f"Vpu{code} padu{code} 0 {PAD_VOLT}")
        prints.append(f'meas tran current avg i(vpu{code}) from=550p to=600p\necho "zq_point pu {code} $&current"')
    for code in pd_codes:
        bits = " ".join(code_bits(code))
        lines.append(f"Xpd{code} 0 vdd 0 {off} {bits} padd{code} vdd vddq 0 lvstl_drv")
        lines.append(f"Vpd{code} padd{code} 0 {PAD_VOLT}")
        lines.append(f"Xdqt{code} 0 0 vdd {off} {bits} padt{code} vdd vddq 0 lvstl_drv")
        lines.append(f"Vdqt{code} padt{code} 0 {PAD_VOLT}")
        lines.append(f"Xodt{code} vdd {bits} pado{code} vdd 0 odt")
        lines.append(f"Vodt{code} pado{code} 0 {PAD_VOLT}")
        for kind, source in (("pd", "vpd"), ("dqt", "vdqt"), ("odt", "vodt")):
            prints.append(f'meas tran current avg i({source}{code}) from=550p to=600p\n'
                          f'let current = -current\necho "zq_point {kind} {code} $&current"')
    return POINT_DECK.format(wire=wire, instances="\n".join(lines), prints="\n".join(prints))


def ohms(volt, current):
    """Impedance from the drop across a leg and its current, infinite when it carries none."""
    if current <= 0:
        return math.inf
    return volt / current


def parse_points(log):
    vddq = None
    currents = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "zq_vddq":
            vddq = float(fields[1])
        elif len(fields) == 4 and fields[0] == "zq_point":
            currents[fields[1], int(fields[2])] = float(fields[3])
    if vddq is None or not currents:
        raise ImpedanceError("impedance run printed no currents")
    result = {}
    for (kind, code), current in currents.items():
        volt = vddq - PAD_VOLT if kind == "pu" else PAD_VOLT
        result[kind, code] = ohms(volt, current)
    return result


def subcircuits(text):
    """Every .subckt of a netlist by lower-case name, as its list of lines."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = [line]
            found[words[1].lower()] = current
        elif current is not None:
            current.append(line)
            if words and words[0].lower() == ".ends":
                current = None
    return found


def multiplied(lines, count):
    """A copy of a leaf subcircuit named NAME_mCOUNT whose every element carries m=COUNT.

    ngspice passes m from an X line down to resistors and capacitors but not to the kit's
    OSDI transistors, so the multiplier goes on each device line of the copy instead.
    """
    head = lines[0].split()
    out = [" ".join([head[0], f"{head[1]}_m{count}"] + head[2:])]
    for line in lines[1:]:
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            out.append(line)
            continue
        if words[0][0].lower() not in "nrcl" or line.lstrip().startswith("+"):
            raise ValueError(f"{head[1]} holds {words[0]}, which cannot take a multiplier")
        body, mark, comment = line.partition(" $ ")
        if re.search(r"(?i)\bm\s*=", body):
            raise ValueError(f"{words[0]} in {head[1]} already sets m")
        out.append(f"{body} m={count}" + (f" {mark.strip()} {comment}" if mark else ""))
    return out


def merged_legs(text, names=PARENTS):
    """The netlist with each group of identical leg instances in the named subcircuits as one.

    Instances with the same nodes and subcircuit are parallel copies. The first of a group
    takes a copy of its subcircuit with every element multiplied by the group's size (see
    multiplied), and the others are dropped. Instances that set a parameter are left alone.
    The count of instances removed comes back with the text.
    """
    definitions = subcircuits(text)
    lines, keep, extra, made = text.splitlines(), [], [], set()
    inside, groups, removed = False, {}, 0

    def close():
        nonlocal removed
        for members in groups.values():
            if len(members) < 2:
                continue
            words = lines[members[0]].split()
            leaf = words[-1].lower()
            if leaf not in definitions:
                raise ValueError(f"no definition of {leaf} for its {len(members)} parallel copies")
            lines[members[0]] = " ".join(words[:-1] + [f"{leaf}_m{len(members)}"])
            if (leaf, len(members)) not in made:
                made.add((leaf, len(members)))
                extra.extend(multiplied(definitions[leaf], len(members)))
            keep.extend(members[1:])
            removed += len(members) - 1
        groups.clear()

    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            close()
            inside = len(words) > 1 and words[1].lower() in names
        elif head == ".ends":
            close()
            inside = False
        elif inside and head.startswith("x") and not any("=" in word for word in words):
            groups.setdefault(tuple(word.lower() for word in words[1:]), []).append(index)
    close()
    dropped = set(keep)
    body = [line for index, line in enumerate(lines) if index not in dropped]
    return "\n".join(body + [""] + extra) + "\n", removed


def with_parents(cells):
    """Add the driver and termination when only their leaf cells are handed over."""
    for name in PARENTS:
        if not re.search(rf"(?im)^\.subckt\s+{name}\s", cells):
            source = spice.CIRCUITS / f"{name}.sp"
            print(f"impedance: taking {name} from {source}", flush=True)
            cells += "\n" + source.read_text()
    return cells


def measure(header, cells, folder, pu_code, pd_code):
    """Pull-up, pull-down and termination ohms at the codes, each pad held at 0.25 V."""
    for name in ("vdd", "vddq"):
        if not re.search(rf"(?im)^\s*\.param\b.*\b{name}\s*=", header):
            raise ImpedanceError(f"corner header sets no {name}")
    for code in (pu_code, pd_code):
        if not 0 <= code < CODES:
            raise ImpedanceError(f"code {code} is outside 0 to {CODES - 1}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(with_parents(cells))
    _, log = spice.run(point_deck([pu_code], [pd_code], wire_line(header)), folder, name="impedance")
    points = parse_points(log)
    wanted = [("pu", pu_code), ("pd", pd_code), ("odt", pd_code), ("dqt", pd_code)]
    missing = [key for key in wanted if key not in points]
    if missing:
        raise ImpedanceError(f"impedance run printed no current for {missing}")
    result = Impedance(pu_code, pd_code, *(points[key] for key in wanted))
    for name in FIGURES:
        if not math.isfinite(getattr(result, name)):
            raise ImpedanceError(f"{name} carries no current at pu {pu_code}, pd {pd_code}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Driver and termination ohms at given codes.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--pu", type=int, required=True)
    parser.add_argument("--pd", type=int, required=True)
    parser.add_argument("--folder", type=Path)
    args = parser.parse_args(argv)
    folder = args.folder or spice.ROOT / "build" / "impedance" / args.corner
    result = measure(spice.header_text(args.corner), spice.cells_text(), folder, args.pu, args.pd)
    for name in FIGURES:
        print(f"{name} = {getattr(result, name):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
