"""Driver and termination code search"""

import argparse
import math
import re
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from . import spice

TARGET_OHM = 40.0
PAD_VOLT = 0.25
CODES = 128
COARSE = list(range(0, CODES, 8)) + [CODES - 1]
SLOT_PS = 100
START_PS = 300
EDGE_PS = 10
ROUNDS = 4
PARENTS = ("lvstl_drv", "odt")

SWEEP_DECK = """zq coarse code sweep
.include header.spice
{wire}
.include cells.spice
.option method=gear

* supplies ramped from zero, so no operating point is needed
Vdd vdd 0 pwl(0 0 100p {{vdd}})
Vddq vddq 0 pwl(0 0 100p {{vddq}})

* code bits stepping through the coarse codes, one slot each
{bits}

* pull-up, pull-down and termination, each pad held at the target level
Xup vdd vdd c0 c1 c2 c3 c4 c5 c6 0 0 0 0 0 0 0 padu vdd vddq 0 lvstl_drv
Xdn 0 vdd 0 0 0 0 0 0 0 c0 c1 c2 c3 c4 c5 c6 padd vdd vddq 0 lvstl_drv
Xodt vdd c0 c1 c2 c3 c4 c5 c6 pado vdd 0 odt
Vpadu padu 0 {pad}
Vpadd padd 0 {pad}
Vpado pado 0 {pad}

.control
tran 10p {stop}p 0 10p uic
linearize v(vddq) i(vpadu) i(vpadd) i(vpado)
let vq = v(vddq)[length(v(vddq)) - 1]
let slot = 0
while slot < {slots}
  let index = ({start}p + (slot + 1)*{slot_ps}p - 10p)/10p
  let up = i(vpadu)[index]
  let down = -i(vpadd)[index]
  let term = -i(vpado)[index]
  echo "zq_sweep $&slot $&vq $&up $&down $&term"
  let slot = slot + 1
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


@dataclass
class Codes:
    pu_code: int
    pd_code: int
    pullup_ohm: float
    pulldown_ohm: float
    odt_ohm: float
    checked: dict = field(default_factory=dict, repr=False)

    @property
    def pu_code_to_top(self):
        return CODES - 1 - self.pu_code

    @property
    def pd_code_to_top(self):
        return CODES - 1 - self.pd_code

    def figures(self):
        return {"pu_code": self.pu_code, "pd_code": self.pd_code, "pullup_ohm": self.pullup_ohm,
                "pulldown_ohm": self.pulldown_ohm, "odt_ohm": self.odt_ohm,
                "pu_code_to_top": self.pu_code_to_top, "pd_code_to_top": self.pd_code_to_top}


def code_bits(code):
    return ["vdd" if (code >> bit) & 1 else "0" for bit in range(7)]


def wire_line(header):
    """Nominal wire load unless the header already sets one."""
    if re.search(r"(?im)^\s*\.param\b.*\bwire_scale\s*=", header):
        return ""
    return ".param wire_scale=1"


def bit_source(bit, codes):
    """PWL for one code bit that holds each code for one slot."""
    points = ["0 0"]
    level = 0
    for slot, code in enumerate(codes):
        new = (code >> bit) & 1
        if new != level:
            edge = START_PS + slot * SLOT_PS
            points.append(f"{edge}p {level and '{vdd}' or 0} {edge + EDGE_PS}p {new and '{vdd}' or 0}")
            level = new
    return f"Vc{bit} c{bit} 0 pwl({' '.join(points)})"


def sweep_deck(wire=""):
    """Quasi-static sweep through the coarse codes, one slot a code."""
    bits = "\n".join(bit_source(bit, COARSE) for bit in range(7))
    return SWEEP_DECK.format(wire=wire, bits=bits, pad=PAD_VOLT, slots=len(COARSE), slot_ps=SLOT_PS,
                             start=START_PS, stop=START_PS + len(COARSE) * SLOT_PS + 10)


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
    """Pull-up, pull-down and termination ohms at every coarse code."""
    rows = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 6 and fields[0] == "zq_sweep":
            slot = int(float(fields[1]))
            vddq, up, down, term = (float(value) for value in fields[2:])
            rows[slot] = (ohms(vddq - PAD_VOLT, up), ohms(PAD_VOLT, down), ohms(PAD_VOLT, term))
    if sorted(rows) != list(range(len(COARSE))):
        raise SearchError(f"code sweep returned {len(rows)} of {len(COARSE)} codes")
    return {code: rows[slot] for slot, code in enumerate(COARSE)}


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


def estimate(table):
    """Code where the coarse table crosses the target.

    A leg is a fixed part in series with FETs whose conductance grows with the code, so
    ohms = a + b/code, which is fitted through the two coarse codes around the crossing.
    """
    codes = [code for code in sorted(table) if code > 0 and math.isfinite(table[code])]
    if len(codes) < 2:
        raise SearchError("coarse sweep has fewer than two codes with current")
    upper = next((index for index, code in enumerate(codes) if table[code] <= TARGET_OHM), None)
    if upper is None:
        return CODES - 1
    upper = max(upper, 1)
    low, high = codes[upper - 1], codes[upper]
    slope = (table[low] - table[high]) / (1 / low - 1 / high)
    offset = table[high] - slope / high
    if slope <= 0 or TARGET_OHM <= offset:
        return high
    return min(CODES - 1, max(1, round(slope / (TARGET_OHM - offset))))


def window(code):
    return [value for value in (code - 1, code, code + 1) if 0 <= value < CODES]


def still_to_check(values):
    """Codes to check next, or none once two adjacent checked codes straddle the target."""
    codes = sorted(values)
    for low, high in zip(codes, codes[1:]):
        if values[low] >= TARGET_OHM >= values[high]:
            if high == low + 1:
                return []
            return [code for code in range(low + 1, high)][:3]
    if values[codes[-1]] > TARGET_OHM:
        return [code for code in range(codes[-1] + 1, codes[-1] + 4) if code < CODES]
    return [code for code in range(codes[0] - 3, codes[0]) if code >= 0]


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

    # add the driver and termination when only their leaf cells are handed over
    for name in PARENTS:
        if f".subckt {name} " not in cells.lower():
            source = spice.CIRCUITS / f"{name}.sp"
            if not source.exists():
                raise SearchError(f"cells hold no {name}")
            print(f"zqsearch: taking {name} from {source}", flush=True)
            cells += "\n" + source.read_text()
    wire = wire_line(header)

    # lay out the run folder
    scratch = None
    if folder is None:
        scratch = tempfile.TemporaryDirectory(prefix="zqsearch")
        folder = scratch.name
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)

    # sweep the coarse codes in one run
    print(f"zqsearch: sweeping {len(COARSE)} coarse codes", flush=True)
    _, log = spice.run(sweep_deck(wire), folder, name="zq_sweep")
    table = parse_sweep(log)
    pu_codes = window(estimate({code: row[0] for code, row in table.items()}))
    pd_codes = window(estimate({code: row[1] for code, row in table.items()}))

    # check each estimate and its neighbours held still, moving on until 40 ohm is inside
    checked = {}
    for round_index in range(ROUNDS):
        print(f"zqsearch: checking pu {pu_codes} and pd {pd_codes}", flush=True)
        _, log = spice.run(point_deck(pu_codes, pd_codes, wire), folder, name=f"zq_point{round_index}")
        points = parse_points(log)
        wanted = [("pu", code) for code in pu_codes] + [(kind, code) for code in pd_codes for kind in ("pd", "odt")]
        missing = [key for key in wanted if key not in points]
        if missing:
            raise SearchError(f"code check printed no current for {missing}")
        checked.update(points)
        pu_codes = still_to_check({code: value for (kind, code), value in checked.items() if kind == "pu"})
        pd_codes = still_to_check({code: value for (kind, code), value in checked.items() if kind == "pd"})
        if not pu_codes and not pd_codes:
            break
    else:
        raise SearchError(f"no crossing of {TARGET_OHM:g} ohm within {ROUNDS} checks")
    if scratch is not None:
        scratch.cleanup()

    # nearest of every code checked
    pu_all = sorted(code for kind, code in checked if kind == "pu")
    pd_all = sorted(code for kind, code in checked if kind == "pd")
    pu_code = pu_all[nearest([checked["pu", code] for code in pu_all])]
    pd_code = pd_all[nearest([checked["pd", code] for code in pd_all])]
    return Codes(pu_code, pd_code, checked["pu", pu_code], checked["pd", pd_code], checked["odt", pd_code],
                 checked)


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
    for key, value in result.figures().items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
