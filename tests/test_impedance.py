"""Driver and termination impedance at given codes"""

import math
from pathlib import Path

import pytest

from dqslice import impedance, spice

CASES = Path(__file__).resolve().parent / "cases"
CELLS = (CASES / "zq_resistor_cells.sp").read_text()


def knee_cells(pu_knee, pd_knee):
    """Stand-in cells with the pull-up and pull-down knees moved."""
    text = CELLS.replace("(40 * 76.6)", "(40 * PUKNEE)").replace("(40 * 23.4", "(40 * PDKNEE")
    return text.replace("PUKNEE", str(pu_knee)).replace("PDKNEE", str(pd_knee))


def run(cells, tmp_path, pu, pd, header=None):
    result = impedance.measure(header or spice.header_text("tt"), cells, tmp_path, pu, pd)
    print("measured", result)
    return result


# known answer: each bank is a conductance of code/(40 ohm x knee)
def test_known_ohms(tmp_path):
    result = run(CELLS, tmp_path, 77, 23)
    assert result.pullup_ohm == pytest.approx(40 * 76.6 / 77, rel=1e-3)
    assert result.pulldown_ohm == pytest.approx(40 * 23.4 / 23, rel=1e-3)
    assert result.dq_termination_ohm == pytest.approx(40 * 23.4 / 23, rel=1e-3)
    assert result.odt_ohm == pytest.approx(40 * 23.4 * 1.05 / 23, rel=1e-3)


def termination_cells(scale):
    """Stand-ins whose termination through odt_en is weaker than the pull-down by scale."""
    line = next(line for line in CELLS.splitlines() if line.startswith("Bterm "))
    assert line.endswith("/ (40 * 23.4)")
    return CELLS.replace(line, line[:-1] + f" * {scale})")


# the DQ termination comes from the driver with odt_en high, not from its write pull-down
@pytest.mark.parametrize("scale", [1.1, 0.9])
def test_termination_is_its_own_instance(tmp_path, scale):
    result = run(termination_cells(scale), tmp_path, 77, 23)
    assert result.pulldown_ohm == pytest.approx(40 * 23.4 / 23, rel=1e-3)
    assert result.dq_termination_ohm == pytest.approx(40 * 23.4 * scale / 23, rel=1e-3)
    assert result.odt_ohm == pytest.approx(40 * 23.4 * 1.05 / 23, rel=1e-3)


# a driver whose odt_en turns nothing on leaves the DQ pad unterminated, which must fail
def test_termination_without_current(tmp_path):
    line = next(line for line in CELLS.splitlines() if line.startswith("Bterm "))
    with pytest.raises(impedance.ImpedanceError):
        run(CELLS.replace(line, ""), tmp_path, 77, 23)


# a driver without odt_en does not fit the deck
def test_driver_without_odt_en(tmp_path):
    line = next(line for line in CELLS.splitlines() if line.startswith("Bterm "))
    cells = CELLS.replace(line, "").replace("lvstl_drv dout oe odt_en pu0", "lvstl_drv dout oe pu0", 1)
    with pytest.raises((spice.SpiceError, impedance.ImpedanceError)):
        run(cells, tmp_path, 77, 23)


# swapped knees must give swapped figures
def test_swapped_knees(tmp_path):
    result = run(knee_cells(23.4, 76.6), tmp_path, 77, 23)
    assert result.pullup_ohm == pytest.approx(40 * 23.4 / 77, rel=1e-3)
    assert result.pulldown_ohm == pytest.approx(40 * 76.6 / 23, rel=1e-3)


def test_header_with_wire_scale(tmp_path):
    header = spice.header_text("tt", 2.0)
    assert impedance.wire_line(header) == ""
    assert impedance.wire_line(spice.header_text("tt")) == ".param wire_scale=1"
    assert run(CELLS, tmp_path, 77, 23, header).pullup_ohm == pytest.approx(40 * 76.6 / 77, rel=1e-3)


# a missing termination is taken from circuits/, which fails without its leaf cells
def test_missing_termination(tmp_path):
    cells = CELLS[:CELLS.index(".subckt odt")]
    with pytest.raises((spice.SpiceError, impedance.ImpedanceError)):
        run(cells, tmp_path, 77, 23)


def test_header_without_vddq(tmp_path):
    header = "\n".join(line for line in spice.header_text("tt").splitlines() if "vddq" not in line)
    with pytest.raises(impedance.ImpedanceError):
        run(CELLS, tmp_path, 77, 23, header)


def test_garbled_cells(tmp_path):
    cells = CELLS.replace("pd6 pad vdd vddq vss", "pd6 pad vdd vss", 1)
    with pytest.raises((spice.SpiceError, impedance.ImpedanceError)):
        run(cells, tmp_path, 77, 23)


@pytest.mark.parametrize("pu, pd", [(128, 23), (77, -1)])
def test_code_out_of_range(tmp_path, pu, pd):
    with pytest.raises(impedance.ImpedanceError):
        run(CELLS, tmp_path, pu, pd)


# code 0 carries no current, which is a failure and never an infinite figure
def test_code_zero_fails(tmp_path):
    with pytest.raises(impedance.ImpedanceError):
        run(CELLS, tmp_path, 0, 23)


def test_points_need_vddq():
    with pytest.raises(impedance.ImpedanceError):
        impedance.parse_points("zq_point pu 48 6e-3\n")


def test_ohms_without_current():
    assert impedance.ohms(0.25, 0.0) == math.inf
    assert impedance.ohms(0.25, 0.25 / 40) == pytest.approx(40)


# the real driver and termination over leg stand-ins, so a swapped code bus or leg shows
def test_real_parents(tmp_path):
    leaves = (CASES / "zq_leg_cells.sp").read_text()
    result = run(leaves + spice.cells_text(["lvstl_drv", "odt"]), tmp_path, 61, 34)
    assert result.pullup_ohm == pytest.approx(40 * 61.3 / 61, rel=2e-3)
    assert result.pulldown_ohm == pytest.approx(40 * 33.6 / 34, rel=2e-3)
    assert result.odt_ohm == pytest.approx(result.pulldown_ohm, rel=2e-3)
    assert result.dq_termination_ohm == pytest.approx(result.pulldown_ohm, rel=2e-3)


# pull-up gates fed from the pull-down data must fail, not pass with some figure
def test_real_parents_swapped_data(tmp_path):
    leaves = (CASES / "zq_leg_cells.sp").read_text()
    parents = spice.cells_text(["lvstl_drv", "odt"])
    swapped = parents.replace("Xgu up ", "Xgu TMP ").replace("Xgd dn ", "Xgd up ").replace("Xgu TMP ", "Xgu dn ")
    assert swapped != parents
    with pytest.raises(impedance.ImpedanceError):
        run(leaves + swapped, tmp_path, 61, 34)


# parallel legs as one multiplied instance

LEGS = """.subckt leaf a b
R1 a mid {10*res_scale}
N1 mid g b b nmos_rvt nfin=2 $ a comment
Cmid mid b 1f
.ends leaf
.subckt lvstl_drv a b g
X1 a b leaf
X2 a b leaf
X3 b a leaf
X4 a b leaf
.ends lvstl_drv
.subckt other a b
X1 a b leaf
X2 a b leaf
.ends other
"""


def test_merged_legs_keep_only_true_copies():
    text, removed = impedance.merged_legs(LEGS)
    print(text)
    assert removed == 2
    lines = text.splitlines()
    assert impedance.subcircuits(text)["lvstl_drv"][1:] == ["X1 a b leaf_m3", "X3 b a leaf",
                                                            ".ends lvstl_drv"]
    # the subcircuit not named is left alone
    assert lines[lines.index(".subckt other a b") + 1:][:2] == ["X1 a b leaf", "X2 a b leaf"]
    copy = impedance.subcircuits(text)["leaf_m3"]
    assert copy[1] == "R1 a mid {10*res_scale} m=3"
    assert copy[2] == "N1 mid g b b nmos_rvt nfin=2 m=3 $ a comment"
    assert copy[3] == "Cmid mid b 1f m=3"


def test_merged_legs_refuse_what_they_cannot_multiply():
    with pytest.raises(ValueError):
        impedance.merged_legs(LEGS.replace("Cmid mid b 1f", "Xinner mid b leaf2"))
    with pytest.raises(ValueError):
        impedance.merged_legs(LEGS.replace("Cmid mid b 1f", "Cmid mid b 1f m=2"))
    with pytest.raises(ValueError):
        impedance.merged_legs(LEGS[LEGS.index(".subckt lvstl_drv"):])


# ngspice drops m on an X line for the kit's devices, so the multiplier sits on each device
def test_merged_driver_gives_the_same_ohms(tmp_path):
    cells = spice.cells_text()
    merged, removed = impedance.merged_legs(cells)
    assert removed == 15
    plain = run(cells, tmp_path / "plain", 48, 57)
    once = run(merged, tmp_path / "merged", 48, 57)
    for name in impedance.FIGURES:
        assert getattr(once, name) == pytest.approx(getattr(plain, name), rel=1e-6), name
    ignored = merged.replace("leg_pd_m6\n", "leg_pd m=6\n").replace("leg_pu_m6\n", "leg_pu m=6\n")
    wrong = run(ignored, tmp_path / "ignored", 48, 57)
    assert wrong.pulldown_ohm > 2 * plain.pulldown_ohm
