"""ngspice log checks"""

import re

import pytest

from dqslice import spice


def test_clean_log_passes():
    spice.check_log("Circuit: lane\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n")


@pytest.mark.parametrize("line", [
    "Error: incomplete or empty netlist",
    "doAnalyses: TRAN:  Timestep too small; time = 5.2e-10",
    "run simulation(s) aborted",
    "    Simulation interrupted due to error!",
    "meas tran tpd failed!",
])
def test_fatal_lines_raise(line):
    with pytest.raises(spice.SpiceError):
        spice.check_log("Circuit: lane\n" + line + "\n")


def test_figures_parse_and_garbage_is_skipped():
    figures = spice.parse_figures("tpd_ps = 5.49\nnot a figure\nx = nan\ncode = 12\n")
    assert figures == {"tpd_ps": 5.49, "code": 12.0}


def test_missing_ngspice_output_raises(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run("broken deck\nX1 a b nosuchcell\n.tran 1p 1n\n.end\n", tmp_path)


def test_support_writes_the_channel_a_deck_includes(tmp_path):
    from dqslice import support

    deck = "bench\n.include header.spice\n.include cells.spice\n.INCLUDE 'channel.spice'\n.end\n"
    support.write_support(deck, tmp_path, "tt")
    text = (tmp_path / "channel.spice").read_text()
    assert re.search(r"^\s*\.subckt\s+channel\b", text, re.MULTILINE | re.IGNORECASE)
    assert re.search(r"^\s*\.ends", text, re.MULTILINE | re.IGNORECASE)


def test_support_writes_nothing_for_a_plain_deck(tmp_path):
    from dqslice import support

    support.write_support("bench\n.include header.spice\n.include cells.spice\n.end\n", tmp_path, "tt")
    assert list(tmp_path.iterdir()) == []


def test_support_refuses_an_include_it_cannot_write(tmp_path):
    from dqslice import support

    with pytest.raises(spice.SpiceError):
        support.write_support("bench\n.include header.spice\n.include parents.spice\n.end\n", tmp_path, "tt")


@pytest.mark.parametrize("corner, code", [("tt", 57), ("ss", 100), ("ff", 36), ("ss_cold", 85),
                                         ("ss_fast_passives", 73)])
def test_support_writes_the_corner_pull_down_code(tmp_path, corner, code):
    from dqslice import support

    support.write_support("bench\n.include codes.spice\n.end\n", tmp_path, corner)
    assert re.search(rf"^\.param pd_code={code}$", (tmp_path / "codes.spice").read_text(), re.MULTILINE)


def test_support_refuses_a_corner_without_a_code(tmp_path):
    from dqslice import support

    with pytest.raises(spice.SpiceError):
        support.write_support("bench\n.include codes.spice\n.end\n", tmp_path, "nokit")


def test_sampler_bench_gets_the_lane_pad_network_files():
    from dqslice import support

    deck = (spice.ROOT / "benches" / "sampler_tb.sp").read_text()
    files = support.support_files(deck, "ss")
    assert sorted(files) == ["channel.spice", "codes.spice"]
    assert ".param pd_code=100" in files["codes.spice"]
