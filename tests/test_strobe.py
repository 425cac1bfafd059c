"""Strobe path delay measurement"""

import math
import shutil

import pytest

from dqslice import strobe

# Stand-ins with a known delay: a comparator 50 mV above the pad crossing into a 10 ps RC,
# then 100 ps of line. The pads cross at 0.3 V over 41.7 ps, so 50 mV takes 6.95 ps and
# the RC adds 6.93 ps to each edge at half vdd. Rising edges come late by both and falling
# edges early by the first, so the high time is short by 13.9 ps.
FAKE_CELLS = """
.subckt dqs_rx rdqs_t rdqs_c rd_en clk vdd vss
Bcmp raw vss v = (v(rd_en) > 0.35) ? ((v(rdqs_t) - v(rdqs_c) > 0.05) ? 0.7 : 0) : 0
Rrc raw clk 1k
Crc clk vss 10f
.ends dqs_rx
.subckt dly_coarse clk_in csel0 csel1 csel2 csel3 clk_out vdd vss
Ecopy x vss clk_in vss 1
Rsrc x y 50
Tline y vss z vss z0=50 td=100p
Rterm z vss 50
Eout clk_out vss z vss 2
.ends dly_coarse
.subckt dly_fine clk_in fsel0 fsel1 fsel2 fsel3 clk_out vdd vss
Ecopy clk_out vss clk_in vss 1
.ends dly_fine
.subckt dqs_buf clk_in clk_e clk_o vdd vss
Ee clk_e vss clk_in vss 1
Eo clk_o vss vdd clk_in 1
.ends dqs_buf
"""
FAKE_HEADER = ".param vdd=0.7\n.param cap_scale=1.0\n"
SLEW_PS = 0.05 / (0.3 / 41.7e-12) * 1e12
RC_PS = 10.0 * math.log(2)


def printed(code, delay=200.0, high=125.0, period=250.0, odd=125.0):
    return (f"strobe_delay_{code} = {delay}\nstrobe_high_{code} = {high}\n"
            f"strobe_period_{code} = {period}\nstrobe_odd_{code} = {odd}\n")


# Parse printed figures

def test_parse_known_answer():
    print("parse: known figures")
    timing = strobe.parse(printed(37, delay=212.5, high=123.0, period=250.2, odd=126.5), [37])[37]
    assert timing.delay_ps == pytest.approx(212.5)
    assert timing.duty_error_ps == pytest.approx(-2.1)
    assert timing.odd_error_ps == pytest.approx(1.4)


def test_parse_missing_code_fails():
    print("parse: a code that was not printed")
    with pytest.raises(ValueError, match="code 5"):
        strobe.parse(printed(4), [4, 5])


def test_parse_garbled_fails():
    print("parse: garbled and implausible figures")
    with pytest.raises(ValueError):
        strobe.parse(printed(3).replace("strobe_delay_3 = 200.0", "strobe_delay_3 = 2.0.0"), [3])
    with pytest.raises(ValueError):
        strobe.parse(printed(3, high=260.0), [3])
    with pytest.raises(ValueError):
        strobe.parse(printed(3, delay=-20.0), [3])
    with pytest.raises(ValueError):
        strobe.parse("", [3])


# Step and range

def test_worst_step_either_order():
    print("step: the larger step wins wherever it sits")
    assert strobe.worst_step({0: 100.0, 1: 103.0, 2: 108.0}) == (pytest.approx(5.0), 1)
    assert strobe.worst_step({0: 100.0, 1: 105.0, 2: 108.0}) == (pytest.approx(5.0), 0)


def test_worst_step_counts_a_fall():
    print("step: a delay that falls back at a join")
    assert strobe.worst_step({15: 130.0, 16: 123.0, 17: 125.0}) == (pytest.approx(7.0), 15)


def test_worst_step_needs_neighbours():
    print("step: no neighbouring codes")
    with pytest.raises(ValueError):
        strobe.worst_step({0: 100.0, 16: 120.0})


def test_range():
    print("range: d(255) - d(0)")
    assert strobe.delay_range({0: 150.0, 128: 300.0, 255: 420.0}) == pytest.approx(270.0)
    with pytest.raises(ValueError):
        strobe.delay_range({0: 150.0, 254: 400.0})


# Deck

def test_deck_rejects_bad_codes():
    print("deck: codes out of range, repeated or missing")
    for codes in ([256], [-1], [3, 3], []):
        with pytest.raises(ValueError):
            strobe.deck(codes)


def test_deck_sets_selects():
    print("deck: code 0x5a sets csel 0101 and fsel 1010")
    text = strobe.deck([0x5A], real_samplers=False)
    assert "Xco0 rx0 vdd vss vdd vss co0" in text
    assert "Xfi0 co0 vss vdd vss vdd fi0" in text


def test_measure_rejects_missing_cells(tmp_path):
    print("measure: cells without a strobe receiver")
    with pytest.raises(ValueError):
        strobe.measure(FAKE_HEADER, "", [0], tmp_path)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_measure_known_delay(tmp_path):
    print("measure: stand-in path with a known delay, in ngspice")
    timings = strobe.measure(FAKE_HEADER, FAKE_CELLS, [0, 255], tmp_path, real_samplers=False)
    expected = 100.0 + SLEW_PS + RC_PS
    for code in (0, 255):
        print(f"  code {code}: {timings[code].delay_ps:.2f} ps, expected {expected:.2f} ps")
        assert timings[code].delay_ps == pytest.approx(expected, abs=1.0)
        assert timings[code].duty_error_ps == pytest.approx(-2 * SLEW_PS, abs=1.0)
        assert timings[code].odd_error_ps == pytest.approx(-2 * SLEW_PS, abs=1.0)
