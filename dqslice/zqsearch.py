"""Driver and termination code search"""

import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

from . import spice

TARGET_OHM = 40.0
PAD_VOLT = 0.25
CODES = 128
SLOT_PS = 100
START_PS = 300

SWEEP_DECK = """zq code sweep
.include header.spice
{wire}
.include cells.spice
.option method=gear

* supplies ramped from zero, so no operating point is needed
Vdd vdd 0 pwl(0 0 100p {{vdd}})
Vddq vddq 0 pwl(0 0 100p {{vddq}})

* code bits counting up through every code
{bits}

* pull-up, pull-down and termination, each pad held at the target level
Xup vdd vdd c0 c1 c2 c3 c4 c5 c6 c0 c1 c2 c3 c4 c5 c6 padu vdd vddq 0 lvstl_drv
Xdn 0 vdd c0 c1 c2 c3 c4 c5 c6 c0 c1 c2 c3 c4 c5 c6 padd vdd vddq 0 lvstl_drv
Xodt vdd c0 c1 c2 c3 c4 c5 c6 pado vdd 0 odt
Vpadu padu 0 {pad}
Vpadd padd 0 {pad}
Vpado pado 0 {pad}

.control
tran 20p {stop}p 0 20p uic
linearize v(vddq) i(vpadu) i(vpadd) i(vpado)
let vq = v(vddq)[length(v(vddq)) - 1]
let code = 0
while code < {codes}
  let index = ({start}p + (code + 1)*{slot}p - 10p)/20p
  let up = i(vpadu)[index]
  let down = -i(vpadd)[index]
  let term = -i(vpado)[index]
  echo "zq_sweep $&code $&vq $&up $&down $&term"
  let code = code + 1
end
.endc
.end
"""

POINT_DECK = """zq code check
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


class SearchError(RuntimeError):
    pass


def code_bits(code):
    return ["vdd" if (code >> bit) & 1 else "0" for bit in range(7)]


def wire_line(header):
    """Nominal wire load unless the header already sets one."""
    if re.search(r"(?im)^\s*\.param\b.*\bwire_scale\s*=", header):
        return ""
    return ".param wire_scale=1"


def sweep_deck(wire=""):
    """Quasi-static sweep through every code, one slot a code."""
    bits = []
    for bit in range(7):
        width = SLOT_PS << bit
        bits.append(f"Vc{bit} c{bit} 0 pulse(0 {{vdd}} {START_PS + width}p 10p 10p {width - 10}p {2 * width}p)")
    return SWEEP_DECK.format(wire=wire, bits="\n".join(bits), pad=PAD_VOLT, codes=CODES, slot=SLOT_PS,
                             start=START_PS, stop=START_PS + CODES * SLOT_PS + 20)


def point_deck(pu_codes, pd_codes, wire=""):
    """Settled pull-up, pull-down and termination currents at the listed codes."""
    lines, prints = [], []
    for code in pu_codes:
        lines.append(f"Xpu{code} vdd vdd {' '.join(code_bits(code))} {' '.join(code_bits(0))} "
                     f"padu{code} vdd vddq 0 lvstl_drv")
        lines.append(f"Vpu{code} padu{code} 0 {PAD_VOLT}")
        prints.append(f'meas tran current avg i(vpu{code}) from=550p to=600p\necho "zq_point pu {code} $&current"')
    for code in pd_codes:
        lines.append(f"Xpd{code} 0 vdd {' '.join(code_bits(0))} {' '.join(code_bits(code))} "
                     f"padd{code} vdd vddq 0 lvstl_drv")
        lines.append(f"Vpd{code} padd{code} 0 {PAD_VOLT}")
        lines.append(f"Xodt{code} vdd {' '.join(code_bits(code))} pado{code} vdd 0 odt")
        lines.append(f"Vodt{code} pado{code} 0 {PAD_VOLT}")
        prints.append(f'meas tran current avg i(vpd{code}) from=550p to=600p\nlet current = -current\necho "zq_point pd {code} $&current"')
        prints.append(f'meas tran current avg i(vodt{code}) from=550p to=600p\nlet current = -current\necho "zq_point odt {code} $&current"')
    return POINT_DECK.format(wire=wire, instances="\n".join(lines), prints="\n".join(prints))


def ohms(volt, current):
    """Impedance from the drop across a leg and its current, infinite when it carries none."""
    if current <= 0:
        return math.inf
    return volt / current


def parse_sweep(log):
    rows = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 6 and fields[0] == "zq_sweep":
            code = int(float(fields[1]))
            vddq, up, down, term = (float(value) for value in fields[2:])
            rows[code] = (ohms(vddq - PAD_VOLT, up), ohms(PAD_VOLT, down), ohms(PAD_VOLT, term))
    if sorted(rows) != list(range(CODES)):
        raise SearchError(f"code sweep returned {len(rows)} of {CODES} codes")
    return [rows[code] for code in range(CODES)]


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
        raise SearchError("code check printed no currents")
    result = {}
    for (kind, code), current in currents.items():
        volt = vddq - PAD_VOLT if kind == "pu" else PAD_VOLT
        result[kind, code] = ohms(volt, current)
    return result


def nearest(values):
    """Index of the value nearest the target, the lower index on a tie."""
    best = min(range(len(values)), key=lambda index: (abs(values[index] - TARGET_OHM), index))
    if not math.isfinite(values[best]):
        raise SearchError("no code gives a finite impedance")
    return best


def neighbours(code):
    return [value for value in (code - 1, code, code + 1) if 0 <= value < CODES]


def read_text(source):
    if isinstance(source, Path):
        return source.read_text()
    return source


def search(header, cells, folder=None):
    """Codes that bring the driver and termination nearest 40 ohm at 0.25 V on the pad."""
    header, cells = read_text(header), read_text(cells)
    for name in ("vdd", "vddq"):
        if not re.search(rf"(?im)^\s*\.param\b.*\b{name}\s*=", header):
            raise SearchError(f"corner header sets no {name}")
    for name in ("lvstl_drv", "odt"):
        if f".subckt {name} " not in cells.lower():
            raise SearchError(f"cells hold no {name}")

    # sweep every code in one run
    scratch = None
    if folder is None:
        scratch = tempfile.TemporaryDirectory(prefix="zqsearch")
        folder = scratch.name
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)
    print("zqsearch: sweeping 128 codes", flush=True)
    _, log = spice.run(sweep_deck(wire_line(header)), folder, name="zq_sweep")
    table = parse_sweep(log)
    pu_guess = nearest([row[0] for row in table])
    pd_guess = nearest([row[1] for row in table])

    # settle the choice with each guess and its neighbours held still
    print(f"zqsearch: checking pu {pu_guess} and pd {pd_guess} with their neighbours", flush=True)
    pu_codes, pd_codes = neighbours(pu_guess), neighbours(pd_guess)
    _, log = spice.run(point_deck(pu_codes, pd_codes, wire_line(header)), folder, name="zq_point")
    points = parse_points(log)
    pu_code = pu_codes[nearest([points["pu", code] for code in pu_codes])]
    pd_code = pd_codes[nearest([points["pd", code] for code in pd_codes])]
    if scratch is not None:
        scratch.cleanup()
    return {
        "pu_code": pu_code,
        "pd_code": pd_code,
        "pullup_ohm": points["pu", pu_code],
        "pulldown_ohm": points["pd", pd_code],
        "odt_ohm": points["odt", pd_code],
        "pu_code_to_top": CODES - 1 - pu_code,
        "pd_code_to_top": CODES - 1 - pd_code,
        "table": table,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Find the driver and termination codes nearest 40 ohm.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--cells", help="comma-separated blocks to include (default: all of circuits/)")
    args = parser.parse_args(argv)

    # take the corner from signoff when it hands one over
    handed = spice.corner_from_env()
    if handed:
        header, cells = handed
    else:
        header, cells = spice.header_text(args.corner), spice.cells_text(args.cells.split(",") if args.cells else None)
    folder = args.folder or spice.ROOT / "build" / "zqsearch" / args.corner
    result = search(header, cells, folder)
    for key, value in result.items():
        if key != "table":
            print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
