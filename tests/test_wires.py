"""Doubled-wire bench inputs"""

import subprocess
import tomllib

import pytest

from dqslice import lane, spice


def test_wire_scale_lands_in_the_header_once():
    header = lane.with_wire_scale(spice.header_text("ss"), 2)
    assert header.count(".param wire_scale=2\n") == 1
    assert header.startswith(spice.header_text("ss").rstrip("\n"))


def test_a_header_that_sets_wire_scale_already_is_refused():
    with pytest.raises(ValueError, match="already"):
        lane.with_wire_scale(spice.header_text("tt", wire_scale=1), 2)


@pytest.mark.parametrize("scale", [0, -1])
def test_a_scale_that_is_not_positive_is_refused(scale):
    with pytest.raises(ValueError, match="not positive"):
        lane.with_wire_scale(spice.header_text("tt"), scale)


def test_the_wires_target_runs_the_lane_with_draws_at_twice_the_wire_load():
    made = subprocess.run(["make", "-n", "wires", "CORNER=ss"], cwd=spice.ROOT, capture_output=True,
                          text=True, check=True).stdout.split()
    command = made[made.index("dqslice.lane") - 2:]
    assert command[command.index("--corner") + 1] == "ss"
    assert command[command.index("--wire-scale") + 1] == "2"
    assert "--mismatch" in command


def test_the_lane_bench_trains_a_nominal_part():
    with open(spice.ROOT / "signoff" / "lane.toml", "rb") as handle:
        benches = {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}
    assert "--mismatch" not in benches["lane"]["command"].split()


def test_pulse_decks_take_the_header_wire_scale():
    from dqslice import common, pulses
    doubled = common.header_params(lane.with_wire_scale(spice.header_text("ss"), 2))
    assert pulses.wire_line(doubled) == ".param wire_scale=2"
    assert pulses.wire_line(common.header_params(spice.header_text("ss"))) == ".param wire_scale=1"
