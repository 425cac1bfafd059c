"""Strobe path measurements"""


import numpy as np
import pytest

from dqslice import model, spice, strobe

# Stand-in path with a known answer. The receiver's output crosses half vdd exactly at the
# pad crossing, the coarse line and the corrector add up to 100 ps, so the delay is 100 ps
# and clk_e keeps the duty cycle of the pads at trim 0. clk_o comes 5 ps later than the
# complement of clk_e, so odd_ps runs 5 ps above duty_ps. Select nodes are dummies with the
# names that the sweeps save. The corrector squares its input, filters it with a 10 ps time
# constant and slices the result 2 mV lower per trim code, so every edge moves by a known
# amount (see fake_trim_shift).
FAKE_CELLS = """
.subckt dqs_rx rdqs_t rdqs_c rd_en clk vdd vss mismatch=0
Bcmp clk vss v = (v(rd_en) > 0.35) ? 0.35 * (1 + tanh((v(rdqs_t) - v(rdqs_c)) / 0.02)) : 0
.ends dqs_rx
.subckt dly_coarse clk_in csel0 csel1 csel2 csel3 clk_out vdd vss mismatch=0
Ecopy x vss clk_in vss 1
Rsrc x y 50
Tline y vss z vss z0=50 td=93.069p
Rterm z vss 50
Eout clk_out vss z vss 2
Rs0 csel0 s0 1k
Rs1 csel1 s1 1k
Rs2 csel2 s2 1k
Rs3 csel3 s3 1k
Ra0 csel0 a0 1k
Ra1 csel1 a1 1k
Ra2 csel0 a2 1k
Ra3 csel1 a3 1k
Rb0 csel2 b0 1k
Rb1 csel3 b1 1k
Rb2 csel2 b2 1k
Rb3 csel3 b3 1k
.ends dly_coarse
.subckt dly_fine clk_in fsel0 fsel1 fsel2 fsel3 clk_out vdd vss mismatch=0
Ecopy clk_out vss clk_in vss 1
Rs0 fsel0 s0 1k
Rs1 fsel1 s1 1k
Rs2 fsel2 s2 1k
Rs3 fsel3 s3 1k
Rb0 fsel0 fselb0 1k
Rb1 fsel1 fselb1 1k
Rb2 fsel2 fselb2 1k
Rb3 fsel3 fselb3 1k
.ends dly_fine
.subckt dcc clk_in dsgn dm0 dm1 dm2 dm3 dm4 clk_out vdd vss mismatch=0
Bsq sq vss v = 0.35 * (1 + tanh((v(clk_in) - 0.35) / 0.01))
Rf sq f 1k
Cf f vss 10f
Bcode code vss v = (1 - 2 * (v(dsgn) > 0.35)) * ((v(dm0) > 0.35) + 2 * (v(dm1) > 0.35) + 4 * (v(dm2) > 0.35) + 8 * (v(dm3) > 0.35) + 16 * (v(dm4) > 0.35))
Bout clk_out vss v = 0.35 * (1 + tanh((v(f) - 0.35 + 0.002 * v(code)) / 0.02))
Rn0 dm0 neg0 1k
Rn1 dm1 neg1 1k
Rn2 dm2 neg2 1k
Rn3 dm3 neg3 1k
Rn4 dm4 neg4 1k
Rp0 dm0 pos0 1k
Rp1 dm1 pos1 1k
Rp2 dm2 pos2 1k
Rp3 dm3 pos3 1k
Rp4 dm4 pos4 1k
.ends dcc
.subckt dqs_buf clk_in clk_e clk_o vdd vss mismatch=0
Ee clk_e vss clk_in vss 1
Einv inv vss vdd clk_in 1
Rsrc inv p 50
Tline p vss q vss z0=50 td=5p
Rterm q vss 50
Eo clk_o vss q vss 2
.ends dqs_buf
.subckt sampler_clock_load clk vdd vss copies=1
Cclk clk vss 5f m={copies}
.ends sampler_clock_load
.subckt odt en pd0 pd1 pd2 pd3 pd4 pd5 pd6 pad vdd vss
Rterm pad vss 40
.ends odt
"""
FAKE_HEADER = ".param vdd=0.7\n.param vddq=0.5\n.param cap_scale=1.0\n"


def fake_trim_shift(code, tau=10.0, half=0.35, slice_per_code=0.002):
    """High time change of the stand-in corrector at a trim code: later fall less later rise."""
    level = half - slice_per_code * code
    rise = -tau * np.log(1 - level / (2 * half))
    fall = -tau * np.log(level / (2 * half))
    return float(fall - rise)


def fake_trim_edges(code, tau=10.0, half=0.35, slice_per_code=0.002):
    """Rise and fall shift of the stand-in corrector's output at a trim code, against code 0."""
    def crossing(level, rising):
        return -tau * np.log(1 - level / (2 * half)) if rising else -tau * np.log(level / (2 * half))
    level = half - slice_per_code * code
    return (float(crossing(level, True) - crossing(half, True)), float(crossing(level, False) - crossing(half, False)))


def fake_edge(code=7, launch=1000.0, pad=270.0, delay=300.0, high=124.0, odd_late=0.0):
    rise = launch + pad
    return strobe.Edge(code, launch, rise, rise + 125.0, rise + delay - 80, rise + delay - 80 + high,
                       rise + delay - 40, rise + delay - 40 + high, rise + delay, rise + delay + high,
                       rise + delay + 125.0 + odd_late)


# Figures

def test_edge_figures_known_answer():
    print("edge: delay, duty and odd from known crossings")
    edge = fake_edge(delay=312.5, high=122.0, odd_late=1.5)
    assert edge.delay_ps == pytest.approx(312.5)
    assert edge.duty_ps == pytest.approx(-3.0)
    assert edge.odd_ps == pytest.approx(1.5)
    assert edge.launch_delay_ps == pytest.approx(582.5)
    assert edge.pad_duty_ps == pytest.approx(0.0)
    assert strobe.trim_odd({4: edge, -4: fake_edge(pad=270.0, odd_late=1.5)}) == {4: pytest.approx(1.5),
                                                                                     -4: pytest.approx(1.5)}


def test_join_step_known_answer():
    print("step: a synthetic line with one join 4.5 ps back")
    table = {code: 200.0 + 1.5 * code for code in range(256)}
    for code in range(112, 256):
        table[code] -= 4.5 + 1.5
    step, code = strobe.worst_step(table)
    assert step == pytest.approx(4.5)
    assert code == 111
    assert strobe.delay_range(table) == pytest.approx(255 * 1.5 - 6.0)


def test_worst_step_either_order():
    print("step: the larger step wins wherever it sits")
    assert strobe.worst_step({0: 100.0, 1: 103.0, 2: 108.0}) == (pytest.approx(5.0), 1)
    assert strobe.worst_step({0: 100.0, 1: 105.0, 2: 108.0}) == (pytest.approx(5.0), 0)


def test_worst_step_needs_neighbours():
    print("step: no neighbouring codes")
    with pytest.raises(ValueError):
        strobe.worst_step({0: 100.0, 16: 120.0})


def test_range_needs_both_ends():
    print("range: codes 0 and 255 must be there")
    with pytest.raises(ValueError):
        strobe.delay_range({0: 150.0, 254: 400.0})


def test_worst_signed_either_order():
    print("duty: the larger magnitude wins with its sign")
    assert strobe.worst_signed({3: -2.5, 9: 1.5}) == (pytest.approx(-2.5), 3)
    assert strobe.worst_signed({3: 1.5, 9: -2.5}) == (pytest.approx(-2.5), 9)
    with pytest.raises(ValueError):
        strobe.worst_signed({})
    with pytest.raises(ValueError):
        strobe.worst_signed({1: float("nan"), 2: 0.1})


def test_drift_known_answer():
    print("drift: first data edge against the settled delay")
    delays = [520.0, 506.0, 503.0, 502.0, 501.0]
    assert strobe.drift(delays, 500.0, 2) == pytest.approx(3.0)
    assert strobe.drift(delays, 500.0, 0) == pytest.approx(20.0)
    assert strobe.drift([498.0, 499.5], 500.0, 1) == pytest.approx(-0.5)
    with pytest.raises(ValueError):
        strobe.drift(delays, 500.0, 5)
    with pytest.raises(ValueError):
        strobe.drift(delays, float("nan"), 2)


def test_sweep_table_missing_code_fails():
    print("sweep: a code that was not measured")
    edges = {code: fake_edge(code) for code in range(256) if code != 77}
    with pytest.raises(strobe.StrobeError, match="77"):
        strobe.Sweep(edges, []).table("delay_ps")


# Waveforms

def test_crossings_direction():
    print("crossings: a triangle crosses once each way")
    time = np.array([0.0, 10.0, 20.0])
    value = np.array([0.0, 1.0, 0.0])
    assert strobe.crossings(time, value, 0.25, True) == pytest.approx([2.5])
    assert strobe.crossings(time, value, 0.25, False) == pytest.approx([17.5])


def waves_for(delay, high, odd_late, pad_high=125.0):
    """Waveforms of one settled period with linear 20 ps edges."""
    time = np.arange(0.0, 3000.0, 0.5)

    def square(rise, width, low=0.0, top=0.7, edge=20.0):
        value = np.full_like(time, low)
        for start in (rise - 250.0, rise, rise + 250.0):
            up = np.clip((time - start + edge / 2) / edge, 0, 1)
            down = np.clip((time - start - width + edge / 2) / edge, 0, 1)
            value += (top - low) * (up - down)
        return value

    pad = square(1270.0, pad_high, -0.1, 0.1)
    return {"time": time, "v(rdqs_t_pad)": pad, "v(rdqs_c_pad)": -pad,
            "v(co)": square(1270.0 + delay - 80, high), "v(fi)": square(1270.0 + delay - 40, high),
            "v(clk_e)": square(1270.0 + delay, high),
            "v(clk_o)": square(1270.0 + delay + 125.0 + odd_late, 250.0 - high)}


def test_edge_at_known_answer():
    print("edge_at: crossings of a synthetic period")
    edge = strobe.edge_at(waves_for(330.0, 121.0, 2.0), 0.35, 5, 1000.0, 320.0)
    assert edge.pad_rise == pytest.approx(1270.0, abs=0.01)
    assert edge.delay_ps == pytest.approx(330.0, abs=0.01)
    assert edge.duty_ps == pytest.approx(-4.0, abs=0.01)
    assert edge.odd_ps == pytest.approx(2.0, abs=0.01)


def test_edge_at_missing_clock_fails():
    print("edge_at: a clk_e that never rises")
    waves = waves_for(330.0, 121.0, 0.0)
    waves["v(clk_e)"] = np.zeros_like(waves["time"])
    with pytest.raises(strobe.StrobeError, match="clk_e"):
        strobe.edge_at(waves, 0.35, 5, 1000.0, 320.0)


def test_check_selects_catches_a_late_fine_change():
    print("selects: a fine select that moves inside the fine line")
    waves = waves_for(330.0, 121.0, 0.0)
    time = waves["time"]
    edge = strobe.edge_at(waves, 0.35, 5, 1000.0, 330.0)
    slot = strobe.Slot(5, [1000.0], 0.0)
    for name in strobe.FINE_SELECTS + strobe.COARSE_SELECTS:
        waves[name] = np.zeros_like(time)
    waves[strobe.FINE_SELECTS[0]] = np.where(time > edge.co_rise + 1.0, 0.7, 0.0)
    with pytest.raises(strobe.StrobeError, match="fine select"):
        strobe.check_selects(waves, 0.35, [slot], {5: edge})
    waves[strobe.FINE_SELECTS[0]] = np.where(time > edge.fi_fall + 30.0, 0.7, 0.0)
    strobe.check_selects(waves, 0.35, [slot], {5: edge})


# Schedules and netlist

ESTIMATE = strobe.Estimate(pad_lag=270.0, delay=(230.0, 530.0), fine=(28.0, 46.0), buffer=42.0)


def test_sweep_slots_periods():
    print("slots: one period where the fine code alone steps up, three for a coarse change or a step down")
    slots = strobe.sweep_slots([0, 1, 15, 16, 17, 20, 18], ESTIMATE, 1400.0, 4)
    assert [len(slot.launches) for slot in slots] == [4, 1, 1, 3, 1, 1, 3]
    assert slots[1].launches == [1400.0 + 4 * 250.0]


def test_sweep_slots_fine_change_between_edges():
    print("slots: a fine change falls after the last edge and before the next")
    slots = strobe.sweep_slots([40, 41], ESTIMATE, 1400.0, 4)
    previous, slot = slots
    leaves = previous.launches[-1] + 125 + 270 + ESTIMATE.delay_at(40) - 42
    enters = slot.launches[0] + 270 + ESTIMATE.delay_at(41) - 42 - ESTIMATE.fine_at(41)
    middle = slot.switch + strobe.SELECT_DELAY_PS
    assert leaves + strobe.FINE_GUARD_PS + strobe.SELECT_SPREAD_PS / 2 < middle
    assert middle + strobe.SELECT_SPREAD_PS / 2 + strobe.FINE_GUARD_PS < enters


def test_sweep_slots_short_gap_gets_two_periods():
    print("slots: a fine line too slow for one period between edges")
    slow = strobe.Estimate(pad_lag=270.0, delay=(330.0, 740.0), fine=(80.0, 95.0), buffer=57.0)
    slots = strobe.sweep_slots([40, 41], slow, 1400.0, 4)
    assert len(slots[1].launches) == 3


def test_slot_changes_prime_the_fine_loads():
    print("slots: the first code starts with every fine load switched in")
    slots = strobe.sweep_slots([32, 33], ESTIMATE, 1400.0, 8)
    changes = strobe.slot_changes(slots, ESTIMATE)
    assert [code for _, code in changes] == [47, 32, 33]
    primed, following = slots[0].launches[strobe.PRIME_PERIODS - 1:strobe.PRIME_PERIODS + 1]
    assert changes[1][0] > primed + 125 + 270 + ESTIMATE.delay_at(32) - 42
    enters = following + 270 + ESTIMATE.delay_at(32) - 42 - ESTIMATE.fine_at(32)
    assert changes[1][0] + strobe.SELECT_DELAY_PS + strobe.SELECT_SPREAD_PS / 2 < enters
    assert [code for _, code in strobe.slot_changes(slots)] == [32, 33]


def test_code_bits():
    print("codes: 0x5a is coarse 5 and fine 10")
    assert strobe.code_bits(0x5A) == ([1, 0, 1, 0], [0, 1, 0, 1])
    for code in (-1, 256):
        with pytest.raises(ValueError):
            strobe.code_bits(code)


def test_path_lines_bench():
    print("netlist: channel copies, terminations and sixteen clock loads")
    groups = [strobe.Group([1400.0], 400.0)]
    text = "\n".join(strobe.path_lines({"vdd": 0.7, "vddq": 0.5}, 57, groups, [(900.0, 1)],
                                      [(0.0, 0x5A)], 3000.0))
    assert "Xchannel_t rdqs_t_pad rdqs_t_dram channel_single" in text
    assert "Xchannel_c rdqs_c_pad rdqs_c_dram channel_single" in text
    assert "Rdram_t dram_t_src rdqs_t_dram 40" in text
    assert "Xodt_t odt_en pd0 pd1 pd2 pd3 pd4 pd5 pd6 rdqs_t_pad vdd vss odt" in text
    assert "Xodt_c odt_en pd0 pd1 pd2 pd3 pd4 pd5 pd6 rdqs_c_pad vdd vss odt" in text
    assert text.count("sampler_clock_load") == 16
    assert "Vpd0 pd0_src 0 0.7" in text and "Vpd3 pd3_src 0 0" in text
    with pytest.raises(ValueError):
        strobe.path_lines({"vdd": 0.7, "vddq": 0.5}, 128, groups, [(900.0, 1)], [(0.0, 0)], 3000.0)


def test_path_lines_mismatch_on_one_block():
    print("netlist: mismatch applied to the receiver only, unknown block refused")
    groups = [strobe.Group([1400.0], 400.0)]
    args = ({"vdd": 0.7, "vddq": 0.5}, 57, groups, [(900.0, 1)], [(0.0, 0)], 3000.0)
    text = "\n".join(strobe.path_lines(*args, mismatch=1, mismatch_blocks=("rx",)))
    assert "dqs_rx mismatch=1" in text
    for cell in ("dly_coarse", "dly_fine", "dcc", "dqs_buf"):
        assert f"{cell} mismatch=0" in text
    every = "\n".join(strobe.path_lines(*args, mismatch=1))
    assert every.count("mismatch=1") == 5
    with pytest.raises(ValueError, match="nokit"):
        strobe.path_lines(*args, mismatch=1, mismatch_blocks=("nokit",))


def test_header_needs_supplies():
    print("header: vddq must be set")
    with pytest.raises(strobe.StrobeError, match="vddq"):
        strobe.header_values(".param vdd=0.7\n")


# Mismatch report

SHOW = """
     device            n.xrx.nita            n.xrx.nica          c.xrx.cw1
  delvtrand           -0.00988756            0.00821561          ?????????
     device   n.xcoarse.n.xs0.nan         n.xload_e0.nckp
  delvtrand             0.0445088                       0
"""
CUT = """
     device  n.xcoarse.n.xm1_0.n0n  n.xcoarse.n.xm1_0.n0n
  delvtrand             0.0123               -0.0045
"""


def test_mismatch_values_parse():
    print("mismatch: delvtrand of every transistor, cut names kept apart")
    values = strobe.mismatch_values(SHOW)
    assert values == [("n.xrx.nita", pytest.approx(-0.00988756)), ("n.xrx.nica", pytest.approx(0.00821561)),
                      ("n.xcoarse.n.xs0.nan", pytest.approx(0.0445088)), ("n.xload_e0.nckp", 0.0)]
    assert len(strobe.check_mismatch(values, 3)) == 3


def test_mismatch_cut_names():
    print("mismatch: two devices whose printed names were cut alike")
    assert len(strobe.check_mismatch(strobe.mismatch_values(CUT), 2)) == 2


def test_mismatch_check_fails():
    print("mismatch: shared, missing or zero offsets, and one printed tie that passes")
    values = strobe.mismatch_values(SHOW)
    with pytest.raises(strobe.StrobeError, match="expected 4"):
        strobe.check_mismatch(values, 4)
    shared = [("n.xrx.n", 0.0125)] * 4
    with pytest.raises(strobe.StrobeError, match="share"):
        strobe.check_mismatch(shared, 4)
    tie = [values[0], (values[1][0], values[0][1])] + values[2:]
    assert len(strobe.check_mismatch(tie, 3)) == 3
    with pytest.raises(strobe.StrobeError, match="no threshold"):
        strobe.check_mismatch([values[0], (values[1][0], 0.0)] + values[2:], 3)
    with pytest.raises(strobe.StrobeError):
        strobe.mismatch_values(SHOW.replace("0.0445088", "0.04.45"))


def test_mismatch_check_one_block():
    print("mismatch: a receiver-only run counts the receiver's transistors alone")
    values = strobe.mismatch_values(SHOW)
    assert len(strobe.check_mismatch(values, 2, ("rx",))) == 2
    assert len(strobe.check_mismatch(values, 1, ("coarse",))) == 1
    with pytest.raises(strobe.StrobeError, match="expected 3"):
        strobe.check_mismatch(values, 3, ("rx",))


def test_seeded_header_has_one_seed():
    print("mismatch: the seed replaces the header's own")
    text = strobe.seeded_header(spice.header_text("tt"), 7)
    assert text.lower().count(".option seed") == 1
    assert text.startswith(".option seed=7\n")
    assert ".param vddq=0.5" in text


def test_path_transistor_count():
    print("mismatch: transistors of the strobe path in the cells")
    cells = spice.cells_text(["dqs_rx", "dly_coarse", "dly_fine", "dcc", "dqs_buf"])
    assert strobe._path_transistors(cells) == 32 + 468 + 64 + 118 + 18
    assert strobe._path_transistors(cells, ["dqs_rx"]) == 32
    assert strobe._path_transistors(cells, ["dly_fine", "dqs_buf"]) == 64 + 18
    assert strobe._path_transistors(cells, ["dcc"]) == 62 + 16 + 40
    with pytest.raises(strobe.StrobeError):
        strobe._path_transistors(spice.cells_text(["dqs_rx"]))


def test_cells_need_receiver(tmp_path):
    print("prepare: cells without a strobe receiver")
    with pytest.raises(strobe.StrobeError):
        strobe.prepare(FAKE_HEADER, "", tmp_path)


# Runs on the stand-in path

def test_probe_known_delay(tmp_path):
    print("probe: stand-in path with a known delay, in ngspice")
    edges, _ = strobe.probe(FAKE_HEADER, FAKE_CELLS, tmp_path, 64, codes=(255, 0), max_step=0.5)
    for code, edge in edges.items():
        pad_duty = edge.pad_fall - edge.pad_rise - 125.0
        print(f"  code {code}: delay {edge.delay_ps:.2f} ps, duty {edge.duty_ps:.2f} ps, pad {pad_duty:.2f} ps")
        assert edge.delay_ps == pytest.approx(100.0, abs=0.3)
        assert edge.duty_ps == pytest.approx(pad_duty, abs=0.3)
        assert edge.odd_ps == pytest.approx(pad_duty + 5.0, abs=0.3)
        assert edge.pad_rise - edge.launch == pytest.approx(strobe.CHANNEL_LAG_PS, abs=30)


def test_sweep_known_delay(tmp_path):
    print("sweep: stand-in path over a coarse change, in ngspice")
    estimate = strobe.Estimate(pad_lag=270.0, delay=(100.0, 100.0), fine=(0.0, 0.0), buffer=0.0)
    result = strobe.sweep(FAKE_HEADER, FAKE_CELLS, tmp_path, 64, estimate, codes=[14, 15, 16, 17],
                          settle_periods=6, drift_periods=6, max_step=0.5)
    assert sorted(result.edges) == [14, 15, 16, 17]
    for edge in result.edges.values():
        assert edge.delay_ps == pytest.approx(100.0, abs=0.3)
    drift = result.drift_ps()
    print("  drift after the preamble:", " ".join(f"{value:.2f}" for value in drift))
    assert len(drift) == 6
    assert drift[0] > drift[-1] > -0.5


# Plain testbench

def test_symbolic_pwl():
    print("bench: levels of 1 become the corner's supply")
    assert strobe.symbolic_pwl("PWL(0.000p 0 10.000p 1 20.000p 0)", "vddq") == "PWL(0.000p 0 10.000p {vddq} 20.000p 0)"
    with pytest.raises(ValueError):
        strobe.symbolic_pwl("PWL(0.000p 0 10.000p 0.5)", "vdd")


def test_bench_deck_levels_and_figures():
    print("bench: corner levels, inline channel and one measurement a code")
    text = strobe.bench_deck(57, codes=(0, 15, 16, 255))
    assert ".subckt channel_single" in text
    assert "Vvdd vdd 0 pwl(0 0 50p {vdd})" in text
    assert "{vddq}" in text and " 1.0" not in text
    for code in (0, 15, 16, 255):
        assert f'echo "strobe_delay_code{code}_ps = $&delay_{code}"' in text
    for name in ("worst_step_ps", "fine_step_mean_ps", "range_ui", "duty_error_worst_ps"):
        assert f'echo "{name} = ' in text


def test_committed_bench_matches_generator():
    print("bench: benches/dqs_path_tb.sp is the generator's output")
    committed = (spice.ROOT / "benches" / "dqs_path_tb.sp").read_text()
    assert committed == strobe.bench_deck(57)


# Duty-cycle corrector trim

def test_trim_bits_sign_and_magnitude():
    print("trim: sign and magnitude bits, dm0 least significant")
    assert strobe.trim_bits(0) == [0, 0, 0, 0, 0, 0]
    assert strobe.trim_bits(-5) == [1, 1, 0, 1, 0, 0]
    assert strobe.trim_bits(5) == [0, 1, 0, 1, 0, 0]
    assert strobe.trim_bits(31) == [0, 1, 1, 1, 1, 1]
    assert strobe.trim_bits(-16) == [1, 0, 0, 0, 0, 1]
    for code in (-32, 32):
        with pytest.raises(ValueError):
            strobe.trim_bits(code)


def test_path_lines_corrector():
    print("netlist: corrector between the fine line and the buffer, static or stepped trim")
    groups = [strobe.Group([1400.0], 400.0)]
    args = ({"vdd": 0.7, "vddq": 0.5}, 57, groups, [(900.0, 1)], [(0.0, 0)], 3000.0)
    text = "\n".join(strobe.path_lines(*args))
    assert "Xdcc fi dsgn dm0 dm1 dm2 dm3 dm4 dcc_out vdd vss dcc mismatch=0" in text
    assert "Xbuf dcc_out clk_e clk_o vdd vss dqs_buf mismatch=0" in text
    assert "Vdsgn dsgn_src 0 0" in text and "Rdm4 dm4_src dm4 50" in text
    trimmed = "\n".join(strobe.path_lines(*args, trims=[(0.0, -5)]))
    assert "Vdsgn dsgn_src 0 0.7" in trimmed
    assert "Vdm0 dm0_src 0 0.7" in trimmed and "Vdm1 dm1_src 0 0" in trimmed and "Vdm2 dm2_src 0 0.7" in trimmed
    stepped = "\n".join(strobe.path_lines(*args, trims=[(0.0, -1), (1500.0, 1)]))
    assert "Vdsgn dsgn_src 0 PWL(" in stepped and "Vdm0 dm0_src 0 0.7" in stepped
    symbolic = "\n".join(strobe.path_lines(*args, symbolic=True, trims=[(0.0, -1)]))
    assert "Vdsgn dsgn_src 0 {vdd}" in symbolic
    with pytest.raises(ValueError):
        strobe.path_lines(*args, trims=[(0.0, 40)])


def test_trim_plan_places_changes():
    print("trim plan: primed at both ends, two periods a code, changes as the first edge arrives")
    slots, stop = strobe.trim_plan(40, ESTIMATE)
    assert [slot.code for slot in slots] == [31] + list(range(-31, 32))
    assert [len(slot.launches) for slot in slots[:3]] == [strobe.TRIM_PRIME_PERIODS, strobe.TRIM_SETTLE_PERIODS, 2]
    fine_in = 270 + ESTIMATE.delay_at(40) - 42
    for previous, slot in zip(slots[1:], slots[2:]):
        arrival = slot.switch + strobe.SELECT_DELAY_PS
        assert arrival == pytest.approx(slot.launches[0] + fine_in)
        assert arrival == pytest.approx(previous.launches[-1] + 125 + fine_in + 125)
        assert slot.launches[-1] - slot.launches[0] == pytest.approx(250.0)
    assert stop > slots[-1].launches[-1] + fine_in + 125
    with pytest.raises(ValueError):
        strobe.trim_plan(40, ESTIMATE, codes=[1, 1])
    with pytest.raises(ValueError):
        strobe.trim_plan(40, ESTIMATE, codes=[0, 32])


def test_trim_shift_known_answer():
    print("trim: shift against code 0, 63 entries, entry 31 exactly zero")
    odd = {code: 2.5 + 0.7 * code for code in strobe.TRIM_CODES}
    shift = strobe.trim_shift(odd)
    assert len(shift) == 63 and shift[31] == 0.0
    assert shift[0] == pytest.approx(-21.7) and shift[62] == pytest.approx(21.7)
    assert shift[31 + 5] == pytest.approx(3.5) and shift[31 - 5] == pytest.approx(-3.5)
    del odd[-7]
    with pytest.raises(strobe.StrobeError, match="-7"):
        strobe.trim_shift(odd)
    with pytest.raises(strobe.StrobeError):
        strobe.trim_shift({code: float("nan") if code == 3 else 0.0 for code in strobe.TRIM_CODES})


ZERO_TRIM = [0.0] * 63


def test_trim_figures_known_answer():
    print("trim: step, range each way and monotonicity of a linear table")
    shift = [0.7 * code for code in strobe.TRIM_CODES]
    figures = strobe.trim_figures(ZERO_TRIM, shift)
    assert figures["step_ps"] == pytest.approx(0.7)
    assert figures["range_neg_ps"] == pytest.approx(-21.7) and figures["range_pos_ps"] == pytest.approx(21.7)
    assert figures["monotonic"] is True


def test_trim_figures_worst_step_either_order():
    print("trim: the larger step wins wherever it sits, and a dip is caught")
    low = [0.5 * code for code in strobe.TRIM_CODES]
    low[31 - 10] -= 0.3
    figures = strobe.trim_figures(ZERO_TRIM, low)
    assert figures["step_ps"] == pytest.approx(0.8) and figures["step_code"] == -10
    assert figures["monotonic"] is True
    high = [0.5 * code for code in strobe.TRIM_CODES]
    high[31 + 10] += 0.3
    figures = strobe.trim_figures(ZERO_TRIM, high)
    assert figures["step_ps"] == pytest.approx(0.8) and figures["step_code"] == 9
    dip = [0.5 * code for code in strobe.TRIM_CODES]
    dip[31 + 20] -= 0.8
    assert strobe.trim_figures(ZERO_TRIM, dip)["monotonic"] is False
    backwards = [-0.5 * code for code in strobe.TRIM_CODES]
    assert strobe.trim_figures(ZERO_TRIM, backwards)["monotonic"] is False


def test_trim_figures_garbled_table_fails():
    print("trim: a short table, an offset at code 0 or a NaN")
    with pytest.raises(ValueError):
        strobe.trim_figures(ZERO_TRIM, [0.7 * code for code in range(-31, 31)])
    with pytest.raises(ValueError):
        strobe.trim_figures(ZERO_TRIM, [0.7 * code + 0.1 for code in strobe.TRIM_CODES])
    with pytest.raises(ValueError):
        strobe.trim_figures(ZERO_TRIM, [float("nan") if code == 4 else 0.7 * code for code in strobe.TRIM_CODES])
    with pytest.raises(ValueError, match="dcc_even_ps"):
        strobe.trim_figures(ZERO_TRIM[:-1], [0.7 * code for code in strobe.TRIM_CODES])


def test_trim_figures_on_the_difference():
    print("trim: figures come from clk_o less clk_e, both tables shifting")
    even = [-0.2 * code for code in strobe.TRIM_CODES]
    odd = [0.4 * code for code in strobe.TRIM_CODES]
    figures = strobe.trim_figures(even, odd)
    assert figures["step_ps"] == pytest.approx(0.6)
    assert figures["range_neg_ps"] == pytest.approx(-18.6) and figures["range_pos_ps"] == pytest.approx(18.6)
    assert figures["monotonic"] is True
    assert strobe.trim_figures(odd, even)["monotonic"] is False


def test_trim_tables_known_answer():
    print("trim: clk_e from the pad rise and clk_o from the pad fall, against code 0")
    edges = {code: fake_edge(pad=270.0, delay=300.0 + 0.25 * code, odd_late=0.5 * code) for code in strobe.TRIM_CODES}
    edges[3] = fake_edge(pad=270.0, delay=300.75, odd_late=1.5)
    edges[3].pad_fall += 0.4
    edges[3].o_rise += 0.4
    even, odd = strobe.trim_tables(edges)
    assert even[31] == 0.0 and odd[31] == 0.0
    assert even[31 + 10] == pytest.approx(2.5) and odd[31 + 10] == pytest.approx(7.5)
    assert even[31 + 3] == pytest.approx(0.75) and odd[31 + 3] == pytest.approx(2.25)
    del edges[-2]
    with pytest.raises(strobe.StrobeError, match="-2"):
        strobe.trim_tables(edges)


def test_trim_tables_of_parts_take_each_part_against_its_own_code_0():
    print("trim: two transients, the second 0.3 ps late throughout, give the tables of one")
    edges = {code: fake_edge(pad=270.0, delay=300.0 + 0.25 * code, odd_late=0.5 * code) for code in strobe.TRIM_CODES}
    whole = strobe.trim_tables(edges)
    low = {code: edge for code, edge in edges.items() if code <= 0}
    high = {code: fake_edge(pad=270.0, delay=300.3 + 0.25 * code, odd_late=0.5 * code + 0.3)
            for code in strobe.TRIM_CODES if code >= 0}
    parts = strobe.trim_tables([low, high])
    assert parts[0] == pytest.approx(whole[0]) and parts[1] == pytest.approx(whole[1])
    # merged into one dict, the late part's codes would be off by the 0.3 ps
    merged = strobe.trim_tables({**low, **{code: edge for code, edge in high.items() if code > 0}})
    assert merged[0][31 + 5] == pytest.approx(whole[0][31 + 5] + 0.3)
    with pytest.raises(strobe.StrobeError, match="code 0"):
        strobe.trim_tables([low, {code: edge for code, edge in high.items() if code > 0}])


def test_trim_parts_each_hold_code_0():
    assert strobe.trim_parts(strobe.TRIM_CODES, 2) == [list(range(-31, 1)), list(range(0, 32))]
    assert strobe.trim_parts([-8, -4, 0, 4, 8], 2) == [[-8, -4, 0], [0, 4, 8]]
    assert strobe.trim_parts(strobe.TRIM_CODES, 1) == [list(strobe.TRIM_CODES)]
    with pytest.raises(ValueError):
        strobe.trim_parts([-2, -1, 1, 2], 2)


def test_worst_deviation_either_order():
    print("mismatch: the seed of largest |odd_ps|, less the nominal")
    assert strobe.worst_deviation({None: 2.0, 1: 9.0, 2: -6.0}) == (pytest.approx(7.0), 1)
    assert strobe.worst_deviation({None: 2.0, 1: -6.0, 2: 9.0}) == (pytest.approx(7.0), 2)
    assert strobe.worst_deviation({None: 2.0, 3: -8.5, 4: 8.0}) == (pytest.approx(-10.5), 3)
    with pytest.raises(ValueError):
        strobe.worst_deviation({1: 9.0, 2: -6.0})
    with pytest.raises(ValueError):
        strobe.worst_deviation({None: float("nan"), 1: 9.0})


def trim_waves(select_move):
    """One period at the corrector with its output 30 ps behind, and one enable moving at select_move."""
    waves = waves_for(330.0, 121.0, 0.0)
    time = waves["time"]
    fi = waves["v(fi)"]
    waves["v(dcc_out)"] = np.interp(time - 30.0, time, fi)
    for name in strobe.TRIM_SELECTS["neg"] + strobe.TRIM_SELECTS["pos"]:
        waves[name] = np.zeros_like(time)
    return waves


def test_check_trim_selects():
    print("trim: a bank enable that moves while its edge is in the corrector")
    waves = trim_waves(None)
    edge = strobe.edge_at(waves, 0.35, 5, 1000.0, 330.0)
    time = waves["time"]
    strobe.check_trim_selects(waves, 0.35, {3: edge})
    waves[strobe.TRIM_SELECTS["neg"][2]] = np.where(time > edge.fi_rise + 10.0, 0.7, 0.0)
    with pytest.raises(strobe.StrobeError, match="neg bank"):
        strobe.check_trim_selects(waves, 0.35, {3: edge})
    waves[strobe.TRIM_SELECTS["neg"][2]] = np.where(time > edge.fi_fall, 0.7, 0.0)
    strobe.check_trim_selects(waves, 0.35, {3: edge})
    waves[strobe.TRIM_SELECTS["pos"][0]] = np.where(time > edge.fi_fall + 20.0, 0.7, 0.0)
    with pytest.raises(strobe.StrobeError, match="pos bank"):
        strobe.check_trim_selects(waves, 0.35, {3: edge})
    del waves[strobe.TRIM_SELECTS["pos"][0]]
    with pytest.raises(strobe.StrobeError, match="saved no"):
        strobe.check_trim_selects(waves, 0.35, {3: edge})


def test_trim_sweep_known_shift(tmp_path):
    print("trim sweep: stand-in corrector with a known shift, in ngspice")
    estimate = strobe.Estimate(pad_lag=270.0, delay=(100.0, 100.0), fine=(0.0, 0.0), buffer=0.0)
    edges, _ = strobe.trim_sweep(FAKE_HEADER, FAKE_CELLS, tmp_path, 64, 5, estimate, max_step=0.5)
    shift = strobe.trim_shift(strobe.trim_odd(edges))
    even, odd = strobe.trim_tables(edges)
    for code in (-31, -8, 8, 31):
        rise, fall = fake_trim_edges(code)
        print(f"  code {code}: clk_e {even[code + 31]:.3f} ps, clk_o {odd[code + 31]:.3f} ps, "
              f"expected {rise:.3f} and {fall:.3f} ps")
        assert even[code + 31] == pytest.approx(rise, abs=0.15)
        assert odd[code + 31] == pytest.approx(fall, abs=0.15)
    for code in (-31, -16, -1, 1, 16, 31):
        print(f"  code {code}: shift {shift[code + 31]:.3f} ps, expected {fake_trim_shift(code):.3f} ps")
        assert shift[code + 31] == pytest.approx(fake_trim_shift(code), abs=0.15)
    assert edges[0].delay_ps == pytest.approx(100.0, abs=0.3)
    figures = strobe.trim_figures(even, odd)
    assert figures["monotonic"] and figures["range_neg_ps"] < 0 < figures["range_pos_ps"]
    assert figures["range_pos_ps"] == pytest.approx(shift[-1], abs=0.05)


def test_trimmed_duty_known_answer(tmp_path):
    print("trimmed part: stand-in path at one delay and trim code, in ngspice")
    estimate = strobe.Estimate(pad_lag=270.0, delay=(100.0, 100.0), fine=(0.0, 0.0), buffer=0.0)
    duty0, odd0, _ = strobe.trimmed_duty(FAKE_HEADER, FAKE_CELLS, tmp_path, 64, 9, 0, None, estimate, max_step=0.5)
    duty, odd, _ = strobe.trimmed_duty(FAKE_HEADER, FAKE_CELLS, tmp_path, 64, 9, -20, None, estimate, max_step=0.5)
    print(f"  duty {duty0:.2f} -> {duty:.2f} ps, odd {odd0:.2f} -> {odd:.2f} ps")
    assert odd - odd0 == pytest.approx(fake_trim_shift(-20), abs=0.15)
    assert duty - duty0 == pytest.approx(fake_trim_shift(-20), abs=0.15)
    with pytest.raises(ValueError):
        strobe.trimmed_duty(FAKE_HEADER, FAKE_CELLS, tmp_path, 64, 9, 33, None, estimate)


# Merged instances

LOADS = """
.subckt leaf a b
Nd a b b b nmos_lvt nfin=2 $ a transistor
Cw a b {0.1f*cap_scale}
.ends leaf
.subckt pair a b
X1 a b leaf
X2 a b leaf
X3 a b leaf
Rs a b 1k
X4 b a leaf
.ends pair
.subckt driven a
Vsrc a 0 1
.ends driven
.subckt owned a
Nd a a a a nmos_lvt nfin=1 m=2
.ends owned
"""


def test_multiplied_gives_every_element_the_factor():
    print("merge: every transistor, capacitor and resistor of a copy carries m")
    made = {}
    assert strobe.multiplied_subckt(LOADS, "leaf", 8, made) == "leaf_x8"
    text = made["leaf_x8"]
    assert text.splitlines()[0] == ".subckt leaf_x8 a b"
    assert "Nd a b b b nmos_lvt nfin=2 m=8" in text and "Cw a b {0.1f*cap_scale} m=8" in text
    assert "$" not in text
    with pytest.raises(strobe.StrobeError, match="cannot be multiplied"):
        strobe.multiplied_subckt(LOADS, "driven", 2)
    with pytest.raises(strobe.StrobeError, match="already has"):
        strobe.multiplied_subckt(LOADS, "owned", 2)
    with pytest.raises(strobe.StrobeError, match="no nokit"):
        strobe.multiplied_subckt(LOADS, "nokit", 2)


def test_merged_joins_identical_instances_only():
    print("merge: three legs on the same nodes become one, the reversed one stays")
    made = {}
    assert strobe.merged_subckt(LOADS, "pair", made) == "pair_merged"
    lines = made["pair_merged"].splitlines()
    assert "X1 a b leaf_x3" in lines and "X4 b a leaf" in lines and "Rs a b 1k" in lines
    assert not any(line.startswith(("X2", "X3")) for line in lines)
    assert "Nd a b b b nmos_lvt nfin=2 m=3" in made["leaf_x3"]


def test_merged_cells_of_the_bench():
    print("merge: the terminations from the real cells, the clock loads by their copies parameter")
    text = strobe.merged_cells(spice.cells_text())
    assert "sampler_clock_load" not in text and ".subckt odt_merged" in text
    termination = text[text.index(".subckt odt_merged"):text.index(".ends odt_merged")]
    assert termination.count("leg_pd_x6") == 1 and "leg_gate" in termination
    groups = [strobe.Group([1400.0], 400.0)]
    lines = "\n".join(strobe.path_lines({"vdd": 0.7, "vddq": 0.5}, 57, groups, [(900.0, 1)], [(0.0, 0)], 3000.0,
                                       merged=True))
    assert "Xload_e clk_e vdd vss sampler_clock_load copies=8" in lines and lines.count("sampler_clock_load") == 2
    assert "Xodt_t odt_en pd0 pd1 pd2 pd3 pd4 pd5 pd6 rdqs_t_pad vdd vss odt_merged" in lines


# Part tables

def test_part_codes_take_the_duty_code():
    print("parts: every fourth coarse tap, the nearest moved onto the worst duty code")
    assert strobe.part_codes(240) == [0, 64, 128, 192, 240]
    assert strobe.part_codes(100) == [0, 64, 100, 192, 255]
    assert strobe.part_codes(96) == [0, 96, 128, 192, 255]
    assert strobe.part_codes(0) == [0, 64, 128, 192, 255]
    with pytest.raises(ValueError):
        strobe.part_codes(256)


def test_part_plan_periods():
    print("parts: four periods from idle, then two a code")
    slots, enables, stop = strobe.part_plan([0, 64, 240], ESTIMATE)
    assert [len(slot.launches) for slot in slots] == [4, 2, 2]
    assert [slot.code for slot in slots] == [0, 64, 240]
    assert stop == pytest.approx(slots[-1].launches[-1] + 125 + 270 + ESTIMATE.delay_at(240) + 125)
    assert [code for _, code in strobe.slot_changes(slots)] == [0, 64, 240]
    with pytest.raises(ValueError):
        strobe.part_plan([0, 0], ESTIMATE)


def test_part_table_known_answer():
    print("parts: each seed's odd_ps less the nominal at every code")
    runs = {None: {0: fake_edge(0, odd_late=1.0), 64: fake_edge(64, odd_late=2.0)},
            1: {0: fake_edge(0, odd_late=3.5), 64: fake_edge(64, odd_late=-1.0)},
            2: {0: fake_edge(0, odd_late=0.0), 64: fake_edge(64, odd_late=2.5)}}
    assert strobe.part_table(runs, [0, 64], (1, 2)) == [[pytest.approx(2.5), pytest.approx(-3.0)],
                                                         [pytest.approx(-1.0), pytest.approx(0.5)]]
    with pytest.raises(strobe.StrobeError, match="seed 3"):
        strobe.part_table(runs, [0, 64], (1, 3))
    del runs[None]
    with pytest.raises(strobe.StrobeError, match="nominal"):
        strobe.part_table(runs, [0, 64], (1, 2))


def part_tables(rows, codes=(0, 128)):
    return model.StrobeTables([0.0] * 256, [0.0] * 256, 0.0, 0.0, 1.0, 300.0, 240, [0.0] * 63, [0.0] * 63,
                              list(codes), rows)


def test_part_draw_known_answer():
    print("parts: the 3-sigma part is the largest draw of its side, scaled to mean + 3 sigma bound")
    rows = [[1.0, 2.0], [-2.0, 4.0], [4.0, -6.0], [-3.0, 0.0]]

    # variances 10 and 56/3, pooled sqrt(43/3); four draws bound it at sqrt(3 / chi2.ppf(0.1, 3))
    bound = (43 / 3) ** 0.5 * (3 / 0.584375) ** 0.5
    assert bound == pytest.approx(8.578, abs=1e-3)
    seeds = (5, 6, 7, 8)
    assert strobe.part_draw(part_tables(rows), 1, 10, seeds) == (7, pytest.approx(3 * bound / 4.0, rel=1e-4))
    assert strobe.part_draw(part_tables(rows), -1, 10, seeds) == (8, pytest.approx(-3 * bound / -3.0, rel=1e-4))
    assert strobe.part_draw(part_tables(rows), -1, 100, seeds) == (7, pytest.approx(-3 * bound / -6.0, rel=1e-4))
    assert strobe.part_draw(part_tables(rows), 1, 10, seeds)[1] == pytest.approx(6.434, abs=1e-3)

    # a mean off zero moves the target by the mean at the nearest code
    shifted = [[value + 2.0 for value in row] for row in rows]
    assert strobe.part_draw(part_tables(shifted), 1, 10, seeds) == (7, pytest.approx((2 + 3 * bound) / 6.0, rel=1e-4))


def test_part_draws_take_the_part_side_largest_first():
    print("parts: the draws a part can take, in order")
    rows = [[1.0], [-2.0], [4.0], [-3.0], [2.5]]
    seeds = (1, 2, 3, 4, 5)
    high = strobe.part_draws(part_tables(rows, (64,)), 1, 64, seeds)
    low = strobe.part_draws(part_tables(rows, (64,)), -1, 64, seeds)
    assert [seed for seed, _ in high] == [3, 5, 1] and [seed for seed, _ in low] == [4, 2]
    assert high[0] == strobe.part_draw(part_tables(rows, (64,)), 1, 64, seeds)
    assert high[1][1] == pytest.approx(high[0][1] * 4.0 / 2.5)
    reversed_high = strobe.part_draws(part_tables(rows[::-1], (64,)), 1, 64, seeds[::-1])
    assert [seed for seed, _ in reversed_high] == [3, 5, 1]


def test_path_offsets_scaled_by_block():
    print("parts: a scale for each block, the corrector's own draw kept")
    groups = [strobe.Group([1400.0], 400.0)]
    scales = {"rx": 2.5, "coarse": 2.5, "fine": 2.5, "dcc": 1.0, "buf": 2.5}
    lines = strobe.path_lines({"vdd": 0.7, "vddq": 0.5}, 57, groups, [(900.0, 1)], [(0.0, 0)], 3000.0,
                              mismatch=scales, merged=True)
    instances = {line.split()[0]: line.split()[-1] for line in lines if "mismatch=" in line}
    assert instances == {"Xrx": "mismatch=2.5", "Xcoarse": "mismatch=2.5", "Xfine": "mismatch=2.5",
                         "Xdcc": "mismatch=1", "Xbuf": "mismatch=2.5"}
    with pytest.raises(ValueError, match="every block"):
        strobe.path_lines({"vdd": 0.7, "vddq": 0.5}, 57, groups, [(900.0, 1)], [(0.0, 0)], 3000.0,
                          mismatch={"rx": 2.5}, merged=True)


def test_rescaled_known_answers():
    print("parts: a draw scaled onto the model's deviation at its trained code")
    assert strobe.rescaled(2.0, -24.0, -16.0) == pytest.approx(3.0)
    assert strobe.rescaled(2.0, 12.0, 16.0) == pytest.approx(1.5)
    assert strobe.rescaled(1.0, 5.0, 10.0) != strobe.rescaled(1.0, 10.0, 5.0)
    for args in ((2.0, 12.0, -16.0), (2.0, -12.0, 16.0), (2.0, 12.0, 0.0), (0.0, 12.0, 16.0),
                 (2.0, float("nan"), 16.0)):
        with pytest.raises(ValueError):
            strobe.rescaled(*args)


def test_part_draw_either_order():
    print("parts: the pick follows the draw, wherever it sits")
    rows = [[-2.0], [5.0], [1.0]]
    assert strobe.part_draw(part_tables(rows, (64,)), 1, 64, (1, 2, 3))[0] == 2
    assert strobe.part_draw(part_tables(rows[::-1], (64,)), 1, 64, (1, 2, 3))[0] == 2
    assert strobe.part_draw(part_tables(rows, (64,)), -1, 64, (1, 2, 3))[0] == 1
    assert strobe.part_draw(part_tables(rows[::-1], (64,)), -1, 64, (1, 2, 3))[0] == 3


def test_part_draw_garbled_tables_fail():
    print("parts: no draws, a short row, a NaN or a bad sign")
    with pytest.raises(ValueError, match="no mismatch"):
        strobe.part_draw(part_tables([], ()), 1, 10, ())
    with pytest.raises(ValueError):
        strobe.part_draw(part_tables([[1.0, 2.0], [3.0]]), 1, 10, (1, 2))
    with pytest.raises(ValueError):
        strobe.part_draw(part_tables([[1.0, 2.0], [float("nan"), 1.0]]), 1, 10, (1, 2))
    with pytest.raises(ValueError):
        strobe.part_draw(part_tables([[1.0, 2.0], [-3.0, 1.0]]), 0, 10, (1, 2))
    with pytest.raises(ValueError):
        strobe.part_draw(part_tables([[1.0, 2.0], [-3.0, 1.0]]), 1, 10, (1, 2, 3))


def test_scaled_draw_deck_scales_every_block(tmp_path):
    print("parts: a scaled draw sets the scale on every block of the path")
    groups = [strobe.Group([1400.0], 400.0)]
    text = "\n".join(strobe.path_lines({"vdd": 0.7, "vddq": 0.5}, 57, groups, [(900.0, 1)], [(0.0, 0)], 3000.0,
                                      mismatch=1.75))
    assert text.count("mismatch=1.75") == 5
    with pytest.raises(ValueError, match="scale"):
        strobe.scaled_draw(FAKE_HEADER, FAKE_CELLS, tmp_path, 64, 9, 0, 3, -1.0, ESTIMATE)


def test_scaled_draw_nominal_known_answer(tmp_path):
    print("parts: the nominal stand-in path at one delay and trim code, in ngspice")
    estimate = strobe.Estimate(pad_lag=270.0, delay=(100.0, 100.0), fine=(0.0, 0.0), buffer=0.0)
    draw = strobe.scaled_draw(FAKE_HEADER, FAKE_CELLS, tmp_path, 64, 9, 12, None, 1.0, estimate, max_step=0.5)
    base = strobe.scaled_draw(FAKE_HEADER, FAKE_CELLS, tmp_path, 64, 9, 0, None, 1.0, estimate, max_step=0.5)
    print(f"  odd {base.odd_ps:.2f} -> {draw.odd_ps:.2f} ps, duty {base.duty_ps:.2f} -> {draw.duty_ps:.2f} ps")
    assert draw.odd_ps - draw.duty_ps == pytest.approx(5.0, abs=0.3)
    assert draw.odd_ps - base.odd_ps == pytest.approx(fake_trim_shift(12), abs=0.15)
    assert (draw.delay_code, draw.dcc_code, draw.seed) == (9, 12, None) and draw.cpu_s > 0


def test_run_without_seeds_on_the_stand_in(tmp_path):
    print("run: the nominal stand-in path alone, part tables empty, in ngspice")
    # the stand-in's trim moves clk_o by about 0.05 ps a code, so a 1 ps step limit scatters
    # its steps to zero in one transient or another; at 0.5 ps every step rises
    tables, details = strobe.run(FAKE_HEADER, FAKE_CELLS, tmp_path, 64, toggle_cycles=4, seeds=(), max_step=0.5)
    assert tables.part_codes == [] and tables.part_odd_ps == []
    assert details["part_cpu_s"] == 0.0 and details["cpu_s"] == pytest.approx(details["nominal_cpu_s"])
    assert len(tables.delay_ps) == 256 and len(tables.dcc_even_ps) == 63 and len(tables.dcc_odd_ps) == 63
    assert tables.delay_ps[0] == pytest.approx(100.0, abs=0.5) and abs(tables.range_ps) < 0.5
    assert tables.duty_error_ps_worst == pytest.approx(details["sweep"].edges[tables.duty_code].duty_ps)
    trim = strobe.trim_figures(tables.dcc_even_ps, tables.dcc_odd_ps)
    print(f"  step {tables.step_ps:.2f} ps, duty {tables.duty_error_ps_worst:.2f} ps at code {tables.duty_code}, "
          f"trim range {trim['range_neg_ps']:.2f} to {trim['range_pos_ps']:.2f} ps")
    assert trim["range_pos_ps"] == pytest.approx(fake_trim_shift(31), abs=0.2)
    assert trim["monotonic"]


# Sparse runs

def test_filled_known_answer():
    print("sparse: linear fill between measured codes")
    values = strobe.filled({0: 10.0, 15: 25.0, 16: 40.0, 255: 279.0}, list(range(256)))
    assert len(values) == 256
    assert values[7] == pytest.approx(17.0) and values[15] == 25.0 and values[16] == 40.0
    assert values[100] == pytest.approx(40.0 + (279.0 - 40.0) * 84 / 239)


def test_filled_needs_both_ends_and_finite_values():
    with pytest.raises(strobe.StrobeError, match="include 0 and 255"):
        strobe.filled({1: 1.0, 255: 2.0}, list(range(256)))
    with pytest.raises(strobe.StrobeError, match="include 0 and 255"):
        strobe.filled({0: 1.0, 254: 2.0}, list(range(256)))
    with pytest.raises(strobe.StrobeError, match="not finite"):
        strobe.filled({0: 1.0, 128: float("nan"), 255: 2.0}, list(range(256)))


def test_sparse_codes_hold_both_ends_of_every_tap():
    assert len(strobe.SPARSE_CODES) == 32 and strobe.SPARSE_CODES[:4] == (0, 15, 16, 31)
    assert strobe.SPARSE_CODES[-1] == 255
    assert {-31, -3, 0, 1, 29, 31} <= set(strobe.SPARSE_TRIMS) and len(strobe.SPARSE_TRIMS) == 18


def test_sparse_trim_shift_fills_the_codes_between():
    print("sparse: trim shift from every fourth code")
    odd = {code: 0.8 * code + 3.0 for code in strobe.SPARSE_TRIMS}
    shift = strobe.trim_shift(odd, sparse=True)
    assert len(shift) == 63 and shift[31] == 0.0
    assert shift[0] == pytest.approx(-24.8) and shift[62] == pytest.approx(24.8)
    assert shift[31 + 2] == pytest.approx(1.6)
    with pytest.raises(strobe.StrobeError, match="trim code 0"):
        strobe.trim_shift({code: value for code, value in odd.items() if code}, sparse=True)
    with pytest.raises(strobe.StrobeError, match="were not measured"):
        strobe.trim_shift(odd)


def test_sweep_table_fills_a_sparse_sweep():
    edges = {code: strobe.Edge(code, 0, 0, 0, 0, 0, 0, 0, 100.0 + code, 230.0 + code, 230.0 + code)
             for code in (0, 15, 16, 255)}
    result = strobe.Sweep(edges, [])
    assert result.table("delay_ps", sparse=True)[8] == pytest.approx(108.0)
    with pytest.raises(strobe.StrobeError, match="were not measured"):
        result.table("delay_ps")


def test_sparse_run_on_the_stand_in(tmp_path):
    print("run: sparse nominal run of the stand-in path, tables filled in, in ngspice")
    tables, details = strobe.run(FAKE_HEADER, FAKE_CELLS, tmp_path, 64, toggle_cycles=4, seeds=(), max_step=1.0,
                                 sparse=True)
    assert sorted(details["sweep"].edges) == list(strobe.SPARSE_CODES)
    assert len(tables.delay_ps) == 256 and len(tables.dcc_odd_ps) == 63
    assert tables.delay_ps[100] == pytest.approx(100.0, abs=0.5)
    shift = [odd - even for even, odd in zip(tables.dcc_even_ps, tables.dcc_odd_ps)]
    for code in (-31, -16, 16, 31):
        print(f"  trim {code}: shift {shift[code + 31]:.3f} ps, stand-in {fake_trim_shift(code):.3f} ps")
        assert shift[code + 31] == pytest.approx(fake_trim_shift(code), abs=0.3)


def test_full_sweep_with_sparse_trim_on_the_stand_in(tmp_path):
    print("run: every delay code with the sparse trim sweep, as the doubled-wire bench runs it, in ngspice")
    tables, details = strobe.run(FAKE_HEADER, FAKE_CELLS, tmp_path, 64, toggle_cycles=4, seeds=(), max_step=1.0,
                                 sparse=False, sparse_trim=True)
    assert sorted(details["sweep"].edges) == list(range(256))
    assert len(tables.dcc_odd_ps) == 63
    # the stand-in's delay does not move with the code, so its steps are the integration's scatter;
    # the step row's figure is the largest of the 255 measured steps, not one between taps
    measured = {code: edge.delay_ps for code, edge in details["sweep"].edges.items()}
    assert tables.step_ps == pytest.approx(strobe.worst_step(measured)[0])
    assert tables.delay_ps == pytest.approx([measured[code] for code in range(256)])
    shift = [odd - even for even, odd in zip(tables.dcc_even_ps, tables.dcc_odd_ps)]
    for code in (-31, -16, 16, 31):
        assert shift[code + 31] == pytest.approx(fake_trim_shift(code), abs=0.3)
    trim_decks = sorted(path.name for path in (tmp_path / "trim").rglob("*.sp"))
    print(f"  trim decks: {trim_decks}")
    assert len(trim_decks) == 1


def test_sweep_parts_lead_in_and_out_with_their_neighbours(monkeypatch):
    print("sweep: each part runs its neighbours' joining codes and keeps only its own")
    ran = []

    def fake_run(header, cells, folder, pd_code, estimate, codes, settle, drift, max_step, wire_scale, log):
        ran.append((list(codes), drift))
        # each transient reads its codes 0.5 ps later than the one before
        late = 0.5 * len(ran)
        return strobe.Sweep({code: fake_edge(pad=270.0, delay=300.0 + code + late) for code in codes},
                            ["drift"] if drift else [], ["settle"], cpu_s=10.0 ** len(ran))

    monkeypatch.setattr(strobe, "_sweep_run", fake_run)
    monkeypatch.setattr(strobe, "_side_by_side", lambda function, jobs: [function(*job) for job in jobs])
    result = strobe.sweep("", "", "/nonexistent", 64, None, codes=list(range(12)), chunks=3, drift_periods=6)
    assert ran == [([0, 1, 2, 3, 4], 0), ([3, 4, 5, 6, 7, 8], 0), ([7, 8, 9, 10, 11], 6)]
    assert sorted(result.edges) == list(range(12))
    # the joining codes come from their own part, not from the neighbour that led in or out
    assert result.edges[3].delay_ps == pytest.approx(303.5) and result.edges[4].delay_ps == pytest.approx(305.0)
    assert result.edges[7].delay_ps == pytest.approx(308.0) and result.edges[8].delay_ps == pytest.approx(309.5)
    assert result.drift_edges == ["drift"] and result.settle_edges == ["settle"]
    # the parts' own CPU times are summed once each
    assert result.cpu_s == pytest.approx(1110.0)
