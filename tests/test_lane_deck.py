"""Lane deck, stimulus and code choice"""

import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from dqslice import common, lane, spice, stimulus

with open(spice.ROOT / "signoff" / "lane.toml", "rb") as handle:
    CONFIG = tomllib.load(handle)
LEAVES = CONFIG["library"]["cells"]


def small_deck(corner="ss", wire_scale=2.0, state=None):
    params = lane.header_params(spice.header_text(corner))
    timeline = lane.Timeline(lead_nibbles=1, burst_bits=16, tail_nibbles=1)
    nibbles = [0, 0x5, 0xA, 0x3, 0xC, 0]
    stim = lane.Stimulus(nibbles, [1, 0, 1, 1, 0, 0, 1, 0] * 16, [0, 1] * 64, [1, 0] * 64)
    codes = lane.Codes(pu=37, pd=90, vref=64, delay=0x5A, dcc=-19)
    options = lane.Options(wire_scale=wire_scale, divider_state=state)
    return lane.Deck(params, timeline, stim, codes, options).text(lane.saved_vectors(), "x.dat")


def test_header_params_follow_the_corner():
    params = lane.header_params(spice.header_text("ss"))
    assert params["vdd"] == pytest.approx(0.665)
    assert params["vddq"] == pytest.approx(0.475)
    assert params["res_scale"] == pytest.approx(1.2)
    assert params["temp"] == pytest.approx(105)
    assert "7nm_SS.pm" in spice.header_text("ss")
    assert "7nm_FF.pm" in spice.header_text("ff")


def test_header_without_supply_fails():
    with pytest.raises(ValueError):
        lane.header_params(".param vdd=0.7\n.temp 25\n")


def test_deck_uses_corner_codes_and_wire_scale():
    deck = small_deck()
    assert ".include header.spice" in deck
    assert ".param wire_scale=2.0" in deck
    # code bits: pu 37 = 0b0100101, vdd of ss is 0.665
    assert "Vpu0_src pu0_src 0 0.665" in deck
    assert "Vpu1_src pu1_src 0 0" in deck
    assert "Vpu5_src pu5_src 0 0.665" in deck
    # delay code 0x5A: coarse 5, fine 10
    assert "Vcs0_src cs0_src 0 0.665" in deck and "Vcs1_src cs1_src 0 0\n" in deck
    assert "Vfs1_src fs1_src 0 0.665" in deck and "Vfs0_src fs0_src 0 0\n" in deck
    # duty trim -19: sign set, magnitude 0b10011
    assert "Vdsgn0_src dsgn0_src 0 0.665" in deck
    assert "Vdm0_src dm0_src 0 0.665" in deck and "Vdm2_src dm2_src 0 0\n" in deck
    assert "Vdm4_src dm4_src 0 0.665" in deck and "Vdm3_src dm3_src 0 0\n" in deck
    assert "Xdcc dly_fine dsgn0 dm0 dm1 dm2 dm3 dm4 dcc_out vdd_stb 0 dcc" in deck
    assert "Xbuf dcc_out clk_e clk_o vdd_stb 0 dqs_buf" in deck


def test_trim_code_out_of_range_fails():
    with pytest.raises(ValueError):
        lane.Codes(pu=37, pd=90, vref=64, delay=0, dcc=32)
    with pytest.raises(ValueError):
        lane.Codes(pu=37, pd=90, vref=64, delay=0, dcc=-32)


# the driver terminates the DQ pad through odt_en, and the odt block sits on the strobe pads only
def test_driver_terminates_the_dq_pad():
    deck = small_deck()
    pu = " ".join(f"pu{k}" for k in range(7))
    pd = " ".join(f"pd{k}" for k in range(7))
    assert f"Xdrv dout oe odt_en {pu} {pd} dq_drv vdd_drv vddq_drv 0 lvstl_drv" in deck
    assert "Vsense_dq dq_pad dq_drv 0" in deck
    odt = [line.split() for line in deck.splitlines() if line.startswith("X") and line.endswith(" odt")]
    assert [fields[1] for fields in odt] == ["odt_en", "odt_en"]
    assert [fields[-4] for fields in odt] == ["rdqs_t_odt", "rdqs_c_odt"]
    assert "Vsense_rdqs_t rdqs_t_pad rdqs_t_odt 0" in deck
    assert "Vsense_rdqs_c rdqs_c_pad rdqs_c_odt 0" in deck
    assert not re.search(r"^X\S+ .*\bdq_(pad|drv)\b.* odt$", deck, flags=re.MULTILINE)
    assert "vdd_odt " not in deck


def energy_waves(timeline, write_ma, read_ma, strobe_ma, pad_v=0.25, step_ps=1.0):
    """Flat pad and strobe levels, the DQ pad current switching from the write to the read at odt_rise."""
    time = np.arange(0, timeline.stop + step_ps, step_ps) * 1e-12
    odt = time >= timeline.odt_rise * 1e-12
    waves = {"time": time}
    for name in lane.PADS.values():
        waves[f"v({name})"] = np.full(time.shape, pad_v)
    waves["i(vsense_dq)"] = np.where(odt, read_ma, write_ma) * 1e-3
    for name in ("rdqs_t", "rdqs_c"):
        waves[f"i(vsense_{name})"] = np.full(time.shape, strobe_ma * 1e-3)
    for sources in lane.SUPPLIES.values():
        for source, _ in sources:
            waves[f"i({source})"] = np.zeros(time.shape)
    return waves


# known answer: the DQ term counts the pad's current from odt_rise only, the strobe pads' over the window
def test_energy_dq_termination_starts_at_odt_rise():
    timeline = lane.Timeline(lead_nibbles=1, burst_bits=16, tail_nibbles=1)
    params = lane.header_params(spice.header_text("tt"))
    begin, end, on = (timeline.write_start * 1e-12, timeline.rd_en_fall * 1e-12, timeline.odt_rise * 1e-12)
    waves = energy_waves(timeline, write_ma=-3.0, read_ma=6.25, strobe_ma=2.0)
    terms = lane.energy_terms(waves, params, begin, end, on)
    print({term: f"{energy * 1e12:.4f} pJ" for term, energy in terms.items()})
    assert terms["dq_termination"] == pytest.approx(0.25 * 6.25e-3 * (end - on), rel=1e-3)
    assert terms["rdqs_termination"] == pytest.approx(2 * 0.25 * 2e-3 * (end - begin), rel=1e-3)
    assert terms["write"] == 0 and terms["rest"] == 0

    # the read current alone sets the term, whatever the write current before odt_rise
    other = lane.energy_terms(energy_waves(timeline, 9.0, 6.25, 2.0), params, begin, end, on)
    assert other["dq_termination"] == pytest.approx(terms["dq_termination"], rel=1e-3)
    late = lane.energy_terms(waves, params, begin, end, on + 500e-12)
    assert late["dq_termination"] == pytest.approx(0.25 * 6.25e-3 * (end - on - 500e-12), rel=1e-3)


def test_energy_without_the_dq_sense_fails():
    timeline = lane.Timeline(lead_nibbles=1, burst_bits=16, tail_nibbles=1)
    params = lane.header_params(spice.header_text("tt"))
    waves = energy_waves(timeline, -3.0, 6.25, 2.0)
    del waves["i(vsense_dq)"]
    with pytest.raises(KeyError):
        lane.energy_terms(waves, params, 0.0, timeline.rd_en_fall * 1e-12, timeline.odt_rise * 1e-12)
    waves = energy_waves(timeline, -3.0, 6.25, 2.0)
    with pytest.raises(ValueError):
        lane.energy_terms(waves, params, 0.0, timeline.rd_en_fall * 1e-12, timeline.stop * 2e-12)


def test_deck_instantiates_only_project_transistor_blocks():
    deck = small_deck()
    used = set(re.findall(r"^X\S+ .*? ([^\s=]+)(?: \S+=\S+)*$", deck, flags=re.MULTILINE))
    defined = set(re.findall(r"^\.subckt (\S+)", spice.cells_text(), flags=re.MULTILINE))
    bench = {"channel", "channel_single"}
    assert used - bench <= defined
    assert set(lane.PARENTS) <= used and {"ser4", "sampler", "retimer", "dqs_rx"} <= used
    # the ZQ blocks are on supplies of their own and stay out of the transient
    assert not {"zq_replica", "zq_cmp"} & used


@pytest.mark.parametrize("name", LEAVES + lane.PARENTS)
def test_blocks_hold_no_ideal_active_elements(name):
    path = spice.CIRCUITS / f"{name}.sp"
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    cards = [line.split()[0] for line in path.read_text().splitlines()
             if line.strip() and line[0] not in "*+."]
    assert cards, f"{name} is empty"
    kinds = {card[0].upper() for card in cards}
    assert kinds <= {"N", "R", "C", "X"}, f"{name} holds {sorted(kinds)}"
    assert any(card[0].upper() == "N" for card in cards) or name in lane.PARENTS


def test_divider_state_sets_both_nodes():
    deck = small_deck(state=3)
    assert ".ic v(xret.div_e)=0.665 v(xret.div_o)=0.665" in deck
    deck = small_deck(state=0)
    assert ".ic v(xret.div_e)=0 v(xret.div_o)=0" in deck


def test_bits_pwl_crosses_mid_level_at_bit_edges():
    text = stimulus.pwl_bits([1, 0, 1], 1000.0, 125.0, 40.0, 0.0, 0.5, 2000.0)
    values = [float(v.rstrip("p")) for v in text[4:-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.interp(1000.0, times, levels) == pytest.approx(0.25)
    assert np.interp(1062.5, times, levels) == pytest.approx(0.5)
    assert np.interp(1187.5, times, levels) == pytest.approx(0.0)
    assert np.interp(1125.0, times, levels) == pytest.approx(0.25)


def test_strobe_is_edge_aligned_with_the_read_burst():
    timeline = lane.Timeline()
    times, levels = lane.strobe_levels(timeline)
    crossings = [t + lane.DRAM_EDGE / 2 for t, level in zip(times[1:], levels[1:]) if level == 1]
    assert timeline.read_start in crossings
    assert crossings[0] == timeline.toggle_start
    # complement: high through the static preamble, low at the true pad's rising edges
    times_c, levels_c = lane.strobe_levels(timeline, complement=True)
    assert levels_c[1] == 1 and times_c[1] == timeline.preamble_start
    assert levels_c[-1] == 0


def test_pwl_rejects_garbled_input():
    with pytest.raises(ValueError):
        stimulus.pwl_levels(np.array([0.0, 10.0]), [0], 40.0, 0, 1, 100)
    with pytest.raises(ValueError):
        stimulus.pwl_levels(np.array([0.0, 10.0]), [0, 1], 40.0, 0, 1, 100)


def clock_waves(read_start, first_offset, settled_offset, edges=32, vdd=0.7):
    """clk_e rising every two UI, the first edge early by the given offset, ps."""
    step = 0.5e-12
    time = np.arange(read_start - 500e-12, read_start + (2 * edges + 4) * 125e-12, step)
    voltage = np.zeros(time.shape)
    for k in range(edges):
        centre = read_start + (settled_offset + 2 * k * 125 + (first_offset if k == 0 else 0)) * 1e-12
        voltage += np.clip((time - centre) / 20e-12 + 0.5, 0, 1) * vdd
        voltage -= np.clip((time - centre - 125e-12) / 20e-12 + 0.5, 0, 1) * vdd
    return {"time": time, "v(clk_e)": voltage}


def test_sampling_instants_known_phase_and_drift():
    read_start = 5e-9
    timeline = lane.Timeline(burst_bits=64)
    waves = clock_waves(read_start, first_offset=10.0, settled_offset=40.0)
    figures = lane.sampling_instants(waves, timeline, 0.7, read_start, aperture_ps=25.0)
    print(figures)
    assert figures["sampling_phase_settled_ui"] == pytest.approx(65 / 125, abs=0.002)
    assert figures["sampling_phase_first_ui"] == pytest.approx(75 / 125, abs=0.002)
    assert figures["sampling_drift_ps"] == pytest.approx(10.0, abs=0.3)
    late = lane.sampling_instants(clock_waves(read_start, -10.0, 40.0), timeline, 0.7, read_start, 25.0)
    assert late["sampling_drift_ps"] == pytest.approx(-10.0, abs=0.3)


def test_sampling_instants_need_edges():
    read_start = 5e-9
    waves = clock_waves(read_start, 0.0, 40.0, edges=4)
    with pytest.raises(ValueError):
        lane.sampling_instants(waves, lane.Timeline(burst_bits=64), 0.7, read_start, 25.0)


# every block bench is handed the whole leaf list, and every leaf is a circuit
def test_bench_cell_lists_equal_the_library():
    benches = [bench for bench in CONFIG["bench"] if "cell" in bench]
    assert {bench["name"] for bench in benches} >= {"blocks", "lane"}
    for bench in benches:
        assert bench["cell"] == LEAVES, f"bench {bench['name']} lists other cells"
    assert all((spice.CIRCUITS / f"{name}.sp").is_file() for name in LEAVES)


# the fourteen other sampler clock inputs stand as one load on each phase with seven copies
def test_clock_loads_placed_once_a_phase_with_seven_copies():
    deck = small_deck()
    loads = [line.split() for line in deck.splitlines() if "sampler_clock_load" in line]
    print(loads)
    assert [fields[1] for fields in loads] == ["clk_e", "clk_o"]
    assert all(fields[-2:] == ["sampler_clock_load", "copies=7"] for fields in loads)
    assert not re.search(r"^X.* m=", deck, flags=re.MULTILINE)


def clock_load_charge(tmp_path, placement):
    """Charge that a rising clock puts into the given loads, and the vdd leakage after it."""
    deck = "\n".join([
        "clock load copies", spice.header_text("tt"), spice.cells_text(["sampler_clock_load"]),
        ".param wire_scale=1", "Vdd vdd 0 {vdd}", "Vck ck 0 PWL(0 0 10p 0 40p {vdd})", *placement,
        ".control", "tran 0.5p 80p", "let charge = integ(i(vck))",
        "print charge[length(charge)-1]", "alter vck dc=0.7", "op", "print i(vdd)", ".endc", ".end", ""])
    _, log = spice.run(deck, tmp_path, name="loads")
    values = re.findall(r"^(charge\[.*\]|i\(vdd\)) = (\S+)", log, flags=re.MULTILINE)
    if len(values) != 2:
        pytest.fail(f"no charge or leakage in the log of {placement[0]}")
    return [float(value) for _, value in values]


# ngspice drops an X-line m on BSIM-CMG devices, so copies must give the current of seven loads
def test_clock_load_copies_equal_seven_loads(tmp_path):
    separate = clock_load_charge(tmp_path / "separate",
                                 [f"X{k} ck vdd 0 sampler_clock_load" for k in range(7)])
    merged = clock_load_charge(tmp_path / "merged", ["X1 ck vdd 0 sampler_clock_load copies=7"])
    single = clock_load_charge(tmp_path / "single", ["X1 ck vdd 0 sampler_clock_load"])
    print("charge and leakage, seven loads", separate, "copies=7", merged, "one", single)
    assert merged[0] == pytest.approx(separate[0], rel=1e-6)
    assert single[0] == pytest.approx(separate[0] / 7, rel=1e-6)

    # the operating point converges to reltol, so the leakage agrees to 0.1 %
    assert merged[1] == pytest.approx(separate[1], rel=1e-3)
    assert single[1] == pytest.approx(separate[1] / 7, rel=1e-3)


def test_step_limit_reaches_the_tran_line():
    params = lane.header_params(spice.header_text("tt"))
    timeline = lane.Timeline(lead_nibbles=1, burst_bits=16, tail_nibbles=1)
    stim = lane.Stimulus([0, 0x5, 0xA, 0x3, 0xC, 0], [1, 0] * 64, [0, 1] * 64, [1, 0] * 64)
    codes = lane.Codes(pu=48, pd=57, vref=56, delay=30, dcc=8)
    for step in (2.0, lane.Options().max_step):
        deck = lane.Deck(params, timeline, stim, codes, lane.Options(max_step=step)).text(
            lane.saved_vectors(), "x.dat")
        tran = [line.split() for line in deck.splitlines() if line.startswith(".tran")]
        print(step, tran)
        assert tran == [[".tran", f"{step:g}p", f"{timeline.stop:.0f}p", "0", f"{step:g}p", "uic"]]
    assert lane.Options().max_step == STEP_LIMIT_PS


STEP_LIMIT_PS = 3.0

RUSAGE = """Total elapsed time (seconds) = 713.572
Total iterations = 21535
Transient iterations = 21535
Circuit Equations = 1800
Transient timepoints = 5886
Accepted timepoints = 5768
Rejected timepoints = 118
Transient iterations for the last time point = 0
"""


def test_transient_counts_from_rusage():
    counts = lane.transient_counts("ngspice log\n" + RUSAGE)
    assert counts == {"transient_timepoints": 5886, "transient_rejected": 118,
                      "transient_iterations": 21535}
    with pytest.raises(ValueError):
        lane.transient_counts(RUSAGE.replace("Rejected timepoints = 118\n", ""))
    with pytest.raises(ValueError):
        lane.transient_counts(RUSAGE.replace("Transient iterations = 21535", "Transient iterations = x"))


def clock_levels(line, times_ps):
    """Evaluate a bench clock's B-source expression at the given times."""
    expression = line.split("V=", 1)[1]
    expression = re.sub(r"(\d+(?:\.\d+)?)p\b", r"(\1e-12)", expression)
    names = {"tanh": math.tanh, "sin": math.sin, "pi": math.pi}
    return [eval(expression, {"__builtins__": {}}, dict(names, time=t * 1e-12)) for t in times_ps]


# known answer: each phase crosses half vdd rising at its own edge, 20 and 80 % lie 20 ps apart
def test_bench_clocks_have_the_source_edge_and_phase():
    deck = small_deck(corner="tt")
    clocks = [line for line in deck.splitlines() if line.startswith("Bs_ck")]
    print("\n".join(clocks))
    assert len(clocks) == 4 and "Vs_ck" not in deck
    for k, line in enumerate(clocks):
        rise = lane.QCLK_PERIOD / 2 + k * lane.UI
        assert line.split()[1] == f"ck_in{k}_src"
        middle, low, high, fall, top = clock_levels(line, [rise, rise - 10, rise + 10,
                                                           rise + 250, rise + 125])
        assert middle == pytest.approx(0.35, abs=1e-6) and fall == pytest.approx(0.35, abs=1e-6)
        assert low == pytest.approx(0.2 * 0.7, abs=2e-3) and high == pytest.approx(0.8 * 0.7, abs=2e-3)
        assert top > 0.999 * 0.7
        # falling, not rising, half a period later
        after = clock_levels(line, [rise + 260])[0]
        assert after < 0.35
    assert "Rs_ck0 ck_in0_src ck_in0 50" in deck


def test_bench_clock_with_garbled_expression_fails():
    with pytest.raises(IndexError):
        clock_levels("Bs_ck0 ck_in0_src 0 0.35", [0.0])



# the equaliser sits between the pad and both samplers, on its own supply, on with the read termination
def test_deck_places_the_equaliser_before_the_samplers():
    deck = small_deck()
    assert "Xeq_ctle dq_pad vref eq_boost0 eq_boost1 odt_en outp outn vdd_eq 0 rx_ctle" in deck
    assert "Xsample_e outp outn clk_e q_e qb_e vdd_rx 0 sampler" in deck
    assert "Xsample_o outp outn clk_o q_o qb_o vdd_rx 0 sampler" in deck
    assert not re.search(r"^Xsample_\S+ dq_pad ", deck, flags=re.MULTILINE)
    assert "Veq vdd_eq 0 " in deck
    # the default boost is code 2, boost1 high and boost0 low
    assert lane.Codes(1, 2, 3, 4, 0).boost == 2 == common.BOOST_DEFAULT
    assert re.search(r"^Veq_boost0_src eq_boost0_src 0 0$", deck, flags=re.MULTILINE)
    assert re.search(r"^Veq_boost1_src eq_boost1_src 0 0\.665$", deck, flags=re.MULTILINE)
    with pytest.raises(ValueError):
        lane.Codes(1, 2, 3, 4, 0, boost=4)


# the boost register's reset value in the logic is the lane's default code
def test_boost_default_matches_the_logic():
    text = (Path(__file__).parent.parent / "logic" / "apb_regs.sv").read_text()
    found = re.search(r"BOOST_DEFAULT\s*=\s*2'd(\d)", text)
    assert found and int(found.group(1)) == common.BOOST_DEFAULT


# known answer: the equaliser's supply is its own energy term
def test_energy_equaliser_term():
    timeline = lane.Timeline(lead_nibbles=1, burst_bits=16, tail_nibbles=1)
    params = lane.header_params(spice.header_text("tt"))
    begin, end, on = (timeline.write_start * 1e-12, timeline.rd_en_fall * 1e-12, timeline.odt_rise * 1e-12)
    waves = energy_waves(timeline, write_ma=-3.0, read_ma=6.25, strobe_ma=2.0)
    waves["i(veq)"] = np.where(waves["time"] >= on, -2.2e-3, 0.0)
    terms = lane.energy_terms(waves, params, begin, end, on)
    assert terms["equaliser"] == pytest.approx(0.7 * 2.2e-3 * (end - on), rel=1e-3)
    assert terms["rest"] == 0
