"""ZQ replica tables and comparator offset"""

import statistics
import threading
import time

import numpy as np
import pytest

from dqslice import spice, zq

VDDQ = 0.5
VOLTS = np.linspace(0.0, VDDQ, 101)


def linear_pd(ohms):
    """Pull-down current of an ideal leg into vss."""
    return VOLTS / ohms


def linear_pu(ohms):
    """Pull-up current of an ideal leg from vddq."""
    return (VDDQ - VOLTS) / ohms


def iv_text(kind, rows, volts=VOLTS, codes=zq.CODES):
    names = " ".join(f"i(v{kind}{code})" for code in range(codes))
    lines = [f"v-sweep {names}"]
    for index, volt in enumerate(volts):
        lines.append(" ".join([f"{volt:.9e}"] + [f"{row[index]:.9e}" for row in rows]))
    return "\n".join(lines) + "\n"


# a resistor leg against RZQ from vddq gives the divider voltage
@pytest.mark.parametrize("leg_ohm", [240.0, 120.0, 480.0])
def test_pd_node_divider(leg_ohm):
    node = zq.pd_nodes(VOLTS, [linear_pd(leg_ohm)], VDDQ, 240.0)[0]
    print("pd node", leg_ohm, node)
    assert node == pytest.approx(VDDQ * leg_ohm / (leg_ohm + 240.0), rel=1e-9)


# pull-up against pull-down is a divider, and swapping the legs must move the node
def test_pu_node_divider_and_swap():
    tables = zq.ZqTables(vddq=VDDQ, ref_v=VDDQ / 2, pd_node_v=[], cmp_offset_mv_3sigma=1.0,
                         cmp_noise_mv_rms=0.1, cmp_up_when_input_above_ref=True, zq_ref_ohm=240.0,
                         sweep_v=list(VOLTS),
                         pd_current=[list(linear_pd(160.0))] + [list(linear_pd(80.0))] * (zq.CODES - 1),
                         pu_current=[list(linear_pu(80.0))] + [list(linear_pu(160.0))] * (zq.CODES - 1))
    nodes = tables.pu_node_v(0)
    print("pu nodes", nodes[:2])
    assert nodes[0] == pytest.approx(VDDQ * 160 / 240, rel=1e-9)
    assert nodes[1] == pytest.approx(VDDQ * 160 / 320, rel=1e-9)
    swapped = tables.pu_node_v(1)
    assert swapped[0] == pytest.approx(VDDQ * 80 / 160, rel=1e-9)
    assert swapped[1] == pytest.approx(VDDQ * 80 / 240, rel=1e-9)
    with pytest.raises(ValueError):
        tables.pu_node_v(zq.CODES)


# a leg that never conducts leaves the node at the end it is pushed to
def test_crossing_at_the_ends():
    assert zq.crossing(VOLTS, np.full(len(VOLTS), 1e-3)) == VDDQ
    assert zq.crossing(VOLTS, np.full(len(VOLTS), -1e-3)) == 0.0
    with pytest.raises(zq.ZqError):
        zq.crossing(VOLTS, np.ones(len(VOLTS) - 1))
    with pytest.raises(zq.ZqError):
        zq.crossing(VOLTS[::-1], np.linspace(1, -1, len(VOLTS)))
    with pytest.raises(zq.ZqError):
        zq.crossing(VOLTS, np.full(len(VOLTS), np.nan))


# nearest code on each side of the crossing, falling and rising tables
def test_nearest_code_both_orders():
    falling = [0.30, 0.26, 0.2510, 0.2480, 0.20]
    assert zq.bracket(falling, 0.25, rising=False) == 2
    assert zq.nearest(falling, 0.25, rising=False) == 2
    falling[2], falling[3] = 0.2530, 0.2495
    assert zq.nearest(falling, 0.25, rising=False) == 3
    rising = [0.20, 0.2480, 0.2510, 0.30]
    assert zq.bracket(rising, 0.25, rising=True) == 1
    assert zq.nearest(rising, 0.25, rising=True) == 2
    rising[1], rising[2] = 0.2495, 0.2530
    assert zq.nearest(rising, 0.25, rising=True) == 1

    # outside the range the nearer end is taken
    assert zq.bracket([0.3, 0.29, 0.28], 0.25, rising=False) is None
    assert zq.nearest([0.3, 0.29, 0.28], 0.25, rising=False) == 2
    assert zq.nearest([0.24, 0.23, 0.22], 0.25, rising=False) == 0
    assert zq.nearest([0.26, 0.27, 0.28], 0.25, rising=True) == 0


# offset figure is the mean plus three sample sigmas
def test_offset_figure():
    assert zq.offset_figure([1.0, -1.0, 1.0, -1.0]) == pytest.approx(3 * statistics.stdev([1, -1, 1, -1]))
    assert zq.offset_figure([2.0, 0.0, 2.0, 0.0]) == pytest.approx(1 + 3 * 2 / 3 ** 0.5)
    assert zq.offset_figure([-2.0, 0.0, -2.0, 0.0]) == pytest.approx(1 + 3 * 2 / 3 ** 0.5)
    with pytest.raises(zq.ZqError):
        zq.offset_figure([0.5])


# sense from the ramp, either way round, and no change must fail
def test_sense():
    assert zq.sense({"up_start": 0.0, "up_end": 0.7}, 0.7) is True
    assert zq.sense({"up_start": 0.7, "up_end": 0.0}, 0.7) is False
    with pytest.raises(zq.ZqError):
        zq.sense({"up_start": 0.7, "up_end": 0.7}, 0.7)


def full_rows(kind):
    maker = linear_pd if kind == "pd" else linear_pu
    return [maker(240.0 * 127 / max(code, 1)) for code in range(zq.CODES)]


# leg tables are read back exactly
def test_parse_iv_round_trip():
    volts, pd_current, pu_current = zq.parse_iv(iv_text("pd", full_rows("pd")), iv_text("pu", full_rows("pu")))
    assert volts == pytest.approx(list(VOLTS))
    assert pd_current[127] == pytest.approx(list(linear_pd(240.0)), rel=1e-8)
    assert pu_current[1] == pytest.approx(list(linear_pu(240.0 * 127)), rel=1e-8)


# garbled, short or missing leg tables must fail
def test_parse_iv_bad_input():
    good_pd, good_pu = iv_text("pd", full_rows("pd")), iv_text("pu", full_rows("pu"))
    with pytest.raises(zq.ZqError):
        zq.parse_iv("", good_pu)
    with pytest.raises(zq.ZqError):
        zq.parse_iv(good_pd.replace("e-0", "x-0", 1), good_pu)
    with pytest.raises(zq.ZqError):
        zq.parse_iv(iv_text("pd", full_rows("pd")[:-1], codes=zq.CODES - 1), good_pu)
    with pytest.raises(zq.ZqError):
        zq.parse_iv(good_pu, good_pd)
    lines = good_pd.splitlines()
    lines[5] = " ".join(lines[5].split()[:-1])
    with pytest.raises(zq.ZqError):
        zq.parse_iv("\n".join(lines), good_pu)
    with pytest.raises(zq.ZqError):
        zq.parse_iv(good_pd, iv_text("pu", full_rows("pu"), volts=VOLTS * 1.01))


# bench figures must all be printed
def test_parse_bench_missing():
    figures = {name: 0.1 for name in ("offset_mv", "pre_offset_mv", "preamp_gain", "noise_mv_rms", "up_start",
                                      "up_end", "ref_v", "far_cross", "draw_in_mv", "draw_ref_mv")}
    assert zq.parse_bench(figures)["offset_mv"] == 0.1
    del figures["offset_mv"]
    with pytest.raises(zq.ZqError):
        zq.parse_bench(figures)


# the bench is set by its .param lines, and a bench without them must fail
def test_bench_deck(tmp_path, monkeypatch):
    text = zq.bench_deck(99, 0.4875, noise=False)
    assert "\n.param pd_code=99\n" in text and "\n.param far_guess=0.4875\n" in text
    assert "\n.param noise_run=0\n" in text
    seeded = zq.seeded(text, 7).splitlines()
    assert seeded[1] == ".option seed=7"
    broken = tmp_path / "bench.sp"
    broken.write_text(zq.BENCH.read_text().replace(".param far_guess=0\n", ""))
    monkeypatch.setattr(zq, "BENCH", broken)
    with pytest.raises(zq.ZqError):
        zq.bench_deck(57)


# code nets, bit 0 first
def test_code_nets():
    assert zq.code_nets(5) == "vdd 0 vdd 0 0 0 0"
    assert zq.code_nets(64) == "0 0 0 0 0 0 vdd"
    with pytest.raises(ValueError):
        zq.code_nets(128)


# check decisions and their flips
def test_check_decisions():
    log = "zq_check pd 56 0.7\nzq_check pd 57 0.69\nzq_check pd 58 0.001\nzq_check pd 59 0\n"
    decisions = zq.parse_check(log, [56, 57, 58, 59], [], 0.7)
    assert zq.flips(decisions, "pd", [56, 57, 58, 59]) == [(57, 58)]
    with pytest.raises(zq.ZqError):
        zq.parse_check(log, [56, 57, 58, 59, 60], [], 0.7)
    with pytest.raises(zq.ZqError):
        zq.parse_check(log.replace("0.69", "nan?"), [56, 57], [], 0.7)


# the check deck settles, then steps the codes in order, pd mode first
def test_check_deck_codes():
    deck = zq.check_deck([56, 57], [48, 49], 57, 0.7)
    assert "Vpd0 pd0 0 pwl(0 0 2e-08 0 2.002e-08 0.7)" in deck
    assert "Vpu0 pu0 0 pwl(0 0 3.6e-08 0 3.602e-08 0.7)" in deck
    assert "Vmode mode 0 pwl(0 0 2.8e-08 0 2.802e-08 0.7)" in deck
    assert "meas tran up_0 find v(up) at=1.9e-08" in deck
    assert deck.count("zq_check") == 4


# lane lines use their own supplies and the codes in use
def test_lane_lines():
    lines = zq.lane_lines(57, 48, "zq")
    text = "\n".join(lines)
    assert "zq_replica" in text and "zq_cmp" in text
    assert "vdd_zq vddq_zq 0 zq_replica" in text
    assert "Vzq_pd0_src zq_pd0_src 0 {vdd}" in text and "Vzq_pd1_src zq_pd1_src 0 0" in text
    assert "Vzq_pu4_src zq_pu4_src 0 {vdd}" in text and "Vzq_pu3_src zq_pu3_src 0 0" in text
    assert "Rzq_rzq vddq_zq zq_pin {zq_ref_ohm}" in text


# a sweep whose leg tables were never written must fail
def test_sweep_without_tables(tmp_path, monkeypatch):
    monkeypatch.setattr(zq.spice, "run", lambda deck, folder, name="run", **options: spice.Result({}, "", 1.0))
    with pytest.raises(zq.ZqError):
        zq.sweep(spice.header_text("tt"), spice.cells_text(), tmp_path)
    with pytest.raises(zq.ZqError):
        zq.sweep(spice.header_text("tt"), spice.cells_text(["leg_pd", "leg_pu"]), tmp_path)


# transistor legs at tt put the crossings near the lane's search codes
def test_leg_sweep_tt(tmp_path):
    header = spice.header_text("tt")
    (tmp_path / "header.spice").write_text(header + zq.wire_line(header) + "\n")
    (tmp_path / "cells.spice").write_text(spice.cells_text())
    spice.run(zq.iv_deck(), tmp_path, name="zq_iv")
    volts, pd_current, pu_current = zq.parse_iv((tmp_path / "zq_iv_pd.txt").read_text(),
                                                (tmp_path / "zq_iv_pu.txt").read_text())
    nodes = zq.pd_nodes(volts, pd_current, 0.5, 240.0)
    pd_code = zq.nearest(nodes, 0.25, rising=False)
    tables = zq.ZqTables(0.5, 0.25, nodes, 1.0, 0.1, True, 240.0, volts, pd_current, pu_current)
    pu_code = zq.nearest(tables.pu_node_v(pd_code), 0.25, rising=True)
    print("tt codes", pd_code, pu_code)
    assert nodes[0] > 0.49 and nodes[127] < 0.22
    assert all(a > b for a, b in zip(nodes[1:], nodes[2:]))
    assert 50 <= pd_code <= 64
    assert 40 <= pu_code <= 56


# a failed seed is repeated once on the slower path, then it must fail
def test_seed_repeat(tmp_path, monkeypatch):
    decks = []

    def flaky(deck, folder, name="run", **options):
        decks.append(deck)
        if len(decks) == 1:
            error = spice.SpiceError("time step too small")
            error.cpu_s = 4.0
            raise error
        return spice.Result({"offset_mv": 0.2}, "", 3.0)

    monkeypatch.setattr(zq.spice, "run", flaky)
    # the failed run's CPU time counts beside the repeat's
    assert zq.run_seed(57, 0.51, False, 3, tmp_path, log=print) == ({"offset_mv": 0.2}, 7.0)
    assert ".param far_guess=0.51\n" in decks[0] and ".param max_step=100p\n" in decks[0]
    assert ".param far_guess=0\n" in decks[1] and ".param max_step=7p\n" in decks[1]
    assert ".option klu\n" in decks[0] and ".option sparse\n" in decks[1]
    assert all(deck.splitlines()[1] == ".option seed=3" for deck in decks)

    def broken(deck, folder, name="run", **options):
        raise spice.SpiceError("time step too small")

    monkeypatch.setattr(zq.spice, "run", broken)
    with pytest.raises(spice.SpiceError):
        zq.run_seed(57, 0.51, False, 3, tmp_path, log=print)


def fake_runs(decks, fail_seed=None, ended=None):
    """A stand-in for ngspice: linear legs, one comparator result a deck, and ideal checks.

    The later seeds take less time, their names go in ended as they end, and fail_seed
    fails every time.
    """
    volts = np.linspace(0.0, VDDQ, 51)
    pd_rows = [volts / (240.0 * 64.5 / max(code, 1)) for code in range(zq.CODES)]
    pu_rows = [(VDDQ - volts) / (240.0 * 64.5 / max(code, 1)) for code in range(zq.CODES)]

    def run(deck, folder, name="run", **options):
        decks.append((name, deck))
        if name == "zq_iv":
            for kind, rows in (("pd", pd_rows), ("pu", pu_rows)):
                (folder / f"zq_iv_{kind}.txt").write_text(iv_text(kind, rows, volts))
            return spice.Result({}, "", 100.0)
        if name.startswith("zq_cmp"):
            seed = next((int(line.split("=")[1]) for line in deck.splitlines()
                         if line.startswith(".option seed=")), 0)
            drawn = "\n.param mismatch=1\n" in deck
            time.sleep(0.03 * max(0, 20 - seed))
            if ended is not None:
                ended.append(name)
            if seed == fail_seed:
                raise spice.SpiceError(f"ngspice exited 1, see {name}.log")
            return spice.Result({"offset_mv": 0.1 * seed, "pre_offset_mv": 0.1 * seed, "preamp_gain": 50.0,
                                 "noise_mv_rms": 0.05, "up_start": 0.0, "up_end": 0.7, "ref_v": VDDQ / 2,
                                 "far_cross": 0.5, "draw_in_mv": seed * drawn, "draw_ref_mv": -seed * drawn},
                                "", 10.0 + seed)
        text = []
        for line in deck.splitlines():
            if line.startswith('echo "zq_check'):
                kind, code = line.split()[2], int(line.split()[3])
                high = code < 64 if kind == "pd" else code > 64
                text.append(f"zq_check {kind} {code} {0.7 if high else 0.0}")
        return spice.Result({}, "\n".join(text), 1000.0)
    return run


# no seeds: nominal devices only, an offset figure of 0 and no draws
def test_sweep_without_seeds(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(zq.spice, "run", fake_runs(decks))
    tables = zq.sweep(spice.header_text("tt"), spice.cells_text(), tmp_path, seeds=(), log=print)
    benches = [deck for name, deck in decks if name.startswith("zq_cmp")]
    assert len(benches) == 1 and "\n.param mismatch=0\n" in benches[0]
    assert ".option seed=" not in benches[0].split("\n", 2)[1]
    assert tables.cmp_offset_mv_3sigma == 0.0 and tables.offsets_mv == [] and tables.seeds == []
    figures = zq.figures(tables)
    assert figures["zq_cmp_offset_seeds"] == 0 and figures["zq_cmp_offset_mv_mean"] == 0.0
    assert 60 <= tables.report["pd_code"] <= 68
    assert tables.cpu_s == pytest.approx(1110.0) and figures["zq_cpu_s"] == pytest.approx(1110.0)


# seeds: one deck each with its own draws, and the figure over them
def test_sweep_with_seeds(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(zq.spice, "run", fake_runs(decks))
    tables = zq.sweep(spice.header_text("tt"), spice.cells_text(), tmp_path, seeds=(2, 5), log=print)
    benches = [deck for name, deck in decks if name.startswith("zq_cmp")]
    assert [deck.splitlines()[1] for deck in benches] == [".option seed=2", ".option seed=5"]
    assert all("\n.param mismatch=1\n" in deck for deck in benches)
    assert tables.offsets_mv == pytest.approx([0.2, 0.5]) and tables.seeds == [2, 5]
    assert tables.cmp_offset_mv_3sigma == pytest.approx(zq.offset_figure([0.2, 0.5]))
    # leg sweep, seeds 2 and 5 and the code check, each counted once
    assert tables.cpu_s == pytest.approx(100.0 + 12.0 + 15.0 + 1000.0)


# guides: one corner every GUIDE_LEAD_GAP in the leading period, then every GUIDE_GAP after each rising edge
def guide_corners(lines):
    text = " ".join(line.removeprefix("+ ") for line in lines if line.startswith(("Vguide", "+ ")))
    assert text.startswith("Vguide guide 0 pwl(") and text.endswith(")")
    return np.array([float(word) for word in text[text.index("(") + 1:-1].split()[0::2]])


def test_guides_hold_the_step_through_each_decision():
    corners = guide_corners(zq.guide_lines(14e-9, 4e-9, 4e-9))
    assert corners[0] == 0 and np.all(np.diff(corners) > 0)
    lead = corners[(corners > 0) & (corners < 4e-9)]
    assert np.diff(lead) == pytest.approx(np.full(lead.size - 1, zq.GUIDE_LEAD_GAP))
    after = corners[corners >= 4e-9]
    assert after[0] == pytest.approx(6e-9) and after[-1] == pytest.approx(10.31e-9)
    assert after.size == 2 * round(zq.GUIDE_SPAN / zq.GUIDE_GAP)
    assert "Vguide guide 0 pwl(" in zq.bench_deck(57) and "Vguide guide 0 pwl(" in zq.check_deck([56, 57], [48, 49], 57, 0.7)


# the plain bench runs as written: its 100 ps limit comes with its own guides
def test_plain_bench_carries_its_guides():
    print("bench: benches/zq_cmp_tb.sp holds the step guides for its own period, cycles and lead")
    text = zq.BENCH.read_text()
    assert "\n.param max_step=100p\n" in text
    assert zq.with_guides(text) == text
    lines = text.splitlines()
    corners = guide_corners(lines)
    period, lead, cycles = 4e-9, 1, 8
    print(f"  {corners.size} corners up to {corners[-1] * 1e9:.2f} ns")
    assert np.diff(corners[(corners > 0) & (corners < lead * period)]) == pytest.approx(zq.GUIDE_LEAD_GAP)
    rises = np.arange(period / 2, period * (cycles + lead + 0.5), period)
    after = corners[corners >= lead * period]
    assert after.size == (rises >= lead * period).sum() * round(zq.GUIDE_SPAN / zq.GUIDE_GAP)
    assert lines.index("Rguide guide 0 1k") < lines.index(".control")


def test_bench_with_stale_guides_raises(tmp_path, monkeypatch):
    committed = zq.BENCH.read_text()
    stale = tmp_path / "bench.sp"
    stale.write_text(committed.replace(".param cycles=8\n", ".param cycles=9\n"))
    monkeypatch.setattr(zq, "BENCH", stale)
    with pytest.raises(zq.ZqError, match="guides"):
        zq.bench_deck(57)
    bare = tmp_path / "bare.sp"
    bare.write_text(zq.GUIDE_BLOCK.sub("", committed))
    monkeypatch.setattr(zq, "BENCH", bare)
    with pytest.raises(zq.ZqError, match="guides"):
        zq.bench_deck(57)
    # rewriting puts them back for the bench's own timing
    assert np.array_equal(guide_corners(zq.with_guides(bare.read_text()).splitlines()),
                          guide_corners(committed.splitlines()))


# seeds side by side: the first alone with the noise run, the rest from its crossing, in seed order
def test_seeds_side_by_side_keep_their_order(tmp_path, monkeypatch):
    decks, ended = [], []
    monkeypatch.setattr(zq.spice, "run", fake_runs(decks, ended=ended))
    before = threading.active_count()
    seeds = [1, 2, 3, 4, 5, 6, 7]
    tables = zq.sweep(spice.header_text("tt"), spice.cells_text(), tmp_path, seeds=seeds, log=print)
    benches = [(name, deck) for name, deck in decks if name.startswith("zq_cmp")]
    assert tables.offsets_mv == pytest.approx([0.1 * seed for seed in seeds])
    names = [name for name, _ in benches]
    assert names[0] == "zq_cmp_seed1" and sorted(names) == sorted(f"zq_cmp_seed{seed}" for seed in seeds)
    # seed 5 ended before seed 2, which started first
    assert ended.index("zq_cmp_seed5") < ended.index("zq_cmp_seed2")
    first, rest = benches[0][1], [deck for _, deck in benches[1:]]
    assert ".param noise_run=1\n" in first and ".param far_guess=0\n" in first
    assert all(".param noise_run=0\n" in deck and ".param far_guess=0.5\n" in deck for deck in rest)
    assert tables.cpu_s == pytest.approx(100.0 + sum(10.0 + seed for seed in seeds) + 1000.0)
    assert threading.active_count() == before


# a seed that fails on both paths fails the sweep
def test_a_failing_seed_fails_the_sweep(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(zq.spice, "run", fake_runs(decks, fail_seed=4))
    with pytest.raises(spice.SpiceError, match="zq_cmp_seed4_repeat.log"):
        zq.sweep(spice.header_text("tt"), spice.cells_text(), tmp_path, seeds=range(1, 8), log=print)
    assert not any(name == "zq_check" for name, _ in decks)
