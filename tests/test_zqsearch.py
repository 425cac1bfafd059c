"""Driver and termination code search"""

import math
from pathlib import Path

import pytest

from dqslice import spice, zqsearch

CASES = Path(__file__).resolve().parent / "cases"
CELLS = (CASES / "zq_resistor_cells.sp").read_text()


def knee_cells(pu_knee, pd_knee):
    """Stand-in cells with the pull-up and pull-down knees moved."""
    text = CELLS.replace("(40 * 76.6)", "(40 * PUKNEE)").replace("(40 * 23.4", "(40 * PDKNEE")
    return text.replace("PUKNEE", str(pu_knee)).replace("PDKNEE", str(pd_knee))


def run(cells, tmp_path, header=None):
    return zqsearch.search(header or spice.header_text("tt"), cells, tmp_path)


# known answer, rounding up for the pull-up and down for the pull-down
def test_known_codes(tmp_path):
    result = run(CELLS, tmp_path)
    print("found", result["pu_code"], result["pd_code"])
    assert result["pu_code"] == 77
    assert result["pd_code"] == 23
    assert result["pullup_ohm"] == pytest.approx(40 * 76.6 / 77, rel=1e-3)
    assert result["pulldown_ohm"] == pytest.approx(40 * 23.4 / 23, rel=1e-3)
    assert result["odt_ohm"] == pytest.approx(40 * 23.4 * 1.05 / 23, rel=1e-3)
    assert result["pu_code_to_top"] == 50
    assert result["pd_code_to_top"] == 104


# swapped knees must give swapped codes
def test_swapped_knees(tmp_path):
    result = run(knee_cells(23.4, 76.6), tmp_path)
    print("found", result["pu_code"], result["pd_code"])
    assert (result["pu_code"], result["pd_code"]) == (23, 77)
    assert result["pullup_ohm"] == pytest.approx(40 * 23.4 / 23, rel=1e-3)


# a target beyond the top code stops at the end of the range
def test_out_of_range(tmp_path):
    result = run(knee_cells(200.0, 1.6), tmp_path)
    print("found", result["pu_code"], result["pd_code"])
    assert result["pu_code"] == 127
    assert result["pu_code_to_top"] == 0
    assert result["pullup_ohm"] == pytest.approx(40 * 200 / 127, rel=1e-3)
    assert result["pd_code"] == 2


def test_missing_termination(tmp_path):
    cells = CELLS[:CELLS.index(".subckt odt")]
    with pytest.raises(zqsearch.SearchError):
        run(cells, tmp_path)


def test_header_without_vddq(tmp_path):
    header = "\n".join(line for line in spice.header_text("tt").splitlines() if "vddq" not in line)
    with pytest.raises(zqsearch.SearchError):
        run(CELLS, tmp_path, header)


def test_garbled_cells(tmp_path):
    cells = CELLS.replace("pd6 pad vdd vddq vss", "pd6 pad vdd vss", 1)
    with pytest.raises((spice.SpiceError, zqsearch.SearchError)):
        run(cells, tmp_path)


def test_nearest_picks_either_side():
    assert zqsearch.nearest([50.0, 41.0, 38.5, 30.0]) == 1
    assert zqsearch.nearest([30.0, 38.5, 41.0, 50.0]) == 2
    assert zqsearch.nearest([42.0, 38.0]) == 0


def test_nearest_needs_a_current():
    with pytest.raises(zqsearch.SearchError):
        zqsearch.nearest([math.inf, math.inf])


def test_short_sweep_fails():
    log = "\n".join(f"zq_sweep {code} 0.5 1e-3 1e-3 1e-3" for code in range(100))
    with pytest.raises(zqsearch.SearchError):
        zqsearch.parse_sweep(log)


def test_sweep_ohms():
    log = "\n".join(f"zq_sweep {code} 0.5 {0.25 / 40} {0.25 / 80} {-1e-3}" for code in range(128))
    table = zqsearch.parse_sweep(log)
    assert table[5][0] == pytest.approx(40)
    assert table[5][1] == pytest.approx(80)
    assert table[5][2] == math.inf
