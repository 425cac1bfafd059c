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
    result = zqsearch.search(header or spice.header_text("tt"), cells, tmp_path)
    print("found", result.pu_code, result.pd_code, f"{result.pullup_ohm:.3f}", f"{result.pulldown_ohm:.3f}")
    return result


# known answer, rounding up for the pull-up and down for the pull-down
def test_known_codes(tmp_path):
    result = run(CELLS, tmp_path)
    assert result.pu_code == 77
    assert result.pd_code == 23
    assert result.pullup_ohm == pytest.approx(40 * 76.6 / 77, rel=1e-3)
    assert result.pulldown_ohm == pytest.approx(40 * 23.4 / 23, rel=1e-3)
    assert result.odt_ohm == pytest.approx(40 * 23.4 * 1.05 / 23, rel=1e-3)
    assert result.pu_code_to_top == 50
    assert result.pd_code_to_top == 104


# swapped knees must give swapped codes
def test_swapped_knees(tmp_path):
    result = run(knee_cells(23.4, 76.6), tmp_path)
    assert (result.pu_code, result.pd_code) == (23, 77)
    assert result.pullup_ohm == pytest.approx(40 * 23.4 / 23, rel=1e-3)


# a target beyond the top code stops at the end of the range
def test_out_of_range(tmp_path):
    result = run(knee_cells(200.0, 1.6), tmp_path)
    assert result.pu_code == 127
    assert result.pu_code_to_top == 0
    assert result.pullup_ohm == pytest.approx(40 * 200 / 127, rel=1e-3)
    assert result.pd_code == 2


# a poor first estimate must still walk to the nearest code, from either side
@pytest.mark.parametrize("shift", [5, -5])
def test_estimate_off(tmp_path, monkeypatch, shift):
    estimate = zqsearch.estimate
    monkeypatch.setattr(zqsearch, "estimate", lambda table: estimate(table) + shift)
    result = run(CELLS, tmp_path)
    assert (result.pu_code, result.pd_code) == (77, 23)


# a header with its own wire load is taken as it is
def test_header_with_wire_scale(tmp_path):
    header = spice.header_text("tt", 2.0)
    assert zqsearch.wire_line(header) == ""
    assert zqsearch.wire_line(spice.header_text("tt")) == ".param wire_scale=1"
    assert run(CELLS, tmp_path, header).pu_code == 77


# a missing termination is taken from circuits/, which fails without its leaf cells
def test_missing_termination(tmp_path):
    cells = CELLS[:CELLS.index(".subckt odt")]
    with pytest.raises((spice.SpiceError, zqsearch.SearchError)):
        run(cells, tmp_path)


# leaf cells alone, as signoff hands them over, get the real driver and termination
def test_leaves_only(tmp_path):
    result = run((CASES / "zq_leg_cells.sp").read_text(), tmp_path)
    assert (result.pu_code, result.pd_code) == (61, 34)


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


# fixed part plus FET part, ohms = 10 + 2000/code, crosses 40 ohm at 66.7
def test_estimate_crossing():
    table = {code: (10 + 2000 / code if code else math.inf) for code in zqsearch.COARSE}
    assert zqsearch.estimate(table) == 67
    table = {code: 10 + 4000 / code if code else math.inf for code in zqsearch.COARSE}
    assert zqsearch.estimate(table) == 127
    table = {code: 1 + 20 / code if code else math.inf for code in zqsearch.COARSE}
    assert zqsearch.estimate(table) == 1


def test_estimate_needs_currents():
    with pytest.raises(zqsearch.SearchError):
        zqsearch.estimate({code: math.inf for code in zqsearch.COARSE})


def test_still_to_check():
    assert zqsearch.still_to_check({47: 40.9, 48: 40.1, 49: 39.3}) == []
    assert zqsearch.still_to_check({47: 42.0, 48: 41.0, 49: 40.5}) == [50, 51, 52]
    assert zqsearch.still_to_check({47: 39.0, 48: 38.0, 49: 37.5}) == [44, 45, 46]
    assert zqsearch.still_to_check({126: 41.0, 127: 40.5}) == []
    assert zqsearch.still_to_check({0: 39.0, 1: 38.0}) == []
    assert zqsearch.still_to_check({40: 42.0, 50: 38.0}) == [41, 42, 43]


def test_short_sweep_fails():
    log = "\n".join(f"zq_sweep {slot} 0.5 1e-3 1e-3 1e-3" for slot in range(len(zqsearch.COARSE) - 1))
    with pytest.raises(zqsearch.SearchError):
        zqsearch.parse_sweep(log)


def test_sweep_ohms():
    log = "\n".join(f"zq_sweep {slot} 0.5 {0.25 / 40} {0.25 / 80} {-1e-3}" for slot in range(len(zqsearch.COARSE)))
    table = zqsearch.parse_sweep(log)
    assert sorted(table) == zqsearch.COARSE
    assert table[8][0] == pytest.approx(40)
    assert table[8][1] == pytest.approx(80)
    assert table[8][2] == math.inf


def test_points_need_vddq():
    with pytest.raises(zqsearch.SearchError):
        zqsearch.parse_points("zq_point pu 48 6e-3\n")


# the real driver and termination over leg stand-ins, so a swapped code bus or leg shows
def test_real_parents(tmp_path):
    leaves = (CASES / "zq_leg_cells.sp").read_text()
    cells = leaves + spice.cells_text(["lvstl_drv", "odt"])
    result = run(cells, tmp_path)
    assert (result.pu_code, result.pd_code) == (61, 34)
    assert result.pullup_ohm == pytest.approx(40 * 61.3 / 61, rel=2e-3)
    assert result.pulldown_ohm == pytest.approx(40 * 33.6 / 34, rel=2e-3)
    assert result.odt_ohm == pytest.approx(result.pulldown_ohm, rel=2e-3)


# pull-up gates fed from the pull-down data must fail, not pass with some code
def test_real_parents_swapped_data(tmp_path):
    leaves = (CASES / "zq_leg_cells.sp").read_text()
    parents = spice.cells_text(["lvstl_drv", "odt"])
    swapped = parents.replace("Xgu up ", "Xgu TMP ").replace("Xgd dn ", "Xgd up ").replace("Xgu TMP ", "Xgu dn ")
    assert swapped != parents
    with pytest.raises(zqsearch.SearchError):
        run(leaves + swapped, tmp_path)
