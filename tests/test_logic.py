"""Data-path and ZQ logic in Icarus"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dqslice import logic


def prbs7_reference(count, seed=0x7F):
    """b[n] = b[n-6] xor b[n-7], with seed bit k holding b[-1-k]."""
    history = [(seed >> k) & 1 for k in range(7)][::-1]
    bits = []
    for _ in range(count):
        bit = history[-6] ^ history[-7]
        bits.append(bit)
        history.append(bit)
    return bits


def to_words(bits):
    return [sum(bit << k for k, bit in enumerate(bits[i:i + 16])) for i in range(0, len(bits), 16)]


def to_bits(nibbles):
    return [(value >> k) & 1 for value in nibbles for k in range(4)]


def to_nibbles(bits):
    bits = bits + [0] * (-len(bits) % 4)
    return [sum(bit << k for k, bit in enumerate(bits[i:i + 4])) for i in range(0, len(bits), 4)]


@pytest.fixture(scope="module")
def burst():
    return logic.write_burst(words=8, seed=0x7F)


# Generator and transmit gearbox

def test_reference_is_prbs7():
    bits = prbs7_reference(254)
    print("reference period and ones", bits[:127] == bits[127:], sum(bits[:127]))
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


@pytest.mark.parametrize("seed", [0x7F, 0x15, 0x01])
def test_generator_words_are_prbs7(seed):
    result = logic.write_burst(words=9, seed=seed)
    print(f"seed {seed:#x}: {[hex(word) for word in result.words[:3]]}")
    assert result.words == to_words(prbs7_reference(9 * 16, seed))


def test_gearbox_sends_bit0_and_nibble0_first(burst):
    print("first nibbles", burst.nibbles[:4], "first word", hex(burst.words[0]))
    assert burst.words[0] == 0x3040
    assert burst.nibbles[:4] == [0x0, 0x4, 0x0, 0x3]
    assert to_bits(burst.nibbles) == prbs7_reference(128)


def test_zero_seed_starts_from_all_ones(burst):
    assert logic.write_burst(words=8, seed=0).words == burst.words


# Receive gearbox and checker

def test_round_trip_every_slip(burst):
    bits = to_bits(burst.nibbles)
    for slip in range(16):
        lead = [1, 0, 1, 1] * 4
        stream = to_nibbles(lead[:slip] + bits)
        result = logic.read_check(stream, slip, burst.words)
        wrong = logic.read_check(stream, (slip + 1) % 16, burst.words)
        print(f"slip {slip}: {result.errors} errors in {result.bits} bits, "
              f"checker {result.checker_errors} in {result.checker_bits}, wrong slip {wrong.errors}")
        assert (result.errors, result.bits, result.offset) == (0, 128, 0)
        assert result.locked and result.checker_errors == 0 and result.checker_bits == 112
        assert wrong.errors > 20


@pytest.mark.parametrize("shift", [0, 5, 15, 23])
def test_find_slip(burst, shift):
    lead = ([0, 1, 1] * 20)[:24 + shift]
    stream = to_nibbles(lead + to_bits(burst.nibbles))
    found = logic.find_slip(stream, burst.words)
    print(f"shift {shift}: slip {found.slip}, offset {found.offset}, {found.errors} errors")
    assert (found.slip, found.errors, found.bits) == ((24 + shift) % 16, 0, 128)
    assert found.offset == (24 + shift) // 16


@pytest.mark.parametrize("flips", [[40], [40, 41], [33, 60, 77, 90, 127]])
def test_checker_counts_injected_errors(burst, flips):
    bits = to_bits(burst.nibbles)
    for position in flips:
        bits[position] ^= 1
    result = logic.read_check(to_nibbles(bits), 0, burst.words)
    print(f"flipped {flips}: checker {result.checker_errors}, word to word {result.errors}")
    assert result.locked
    assert result.checker_errors == len(flips)
    assert result.errors == len(flips)


def test_missing_words_count_as_errors(burst):
    result = logic.read_check(burst.nibbles[:-8], 0, burst.words, offset=0)
    print(f"two words short: {result.errors} errors in {result.bits} bits")
    assert (result.errors, result.bits) == (32, 128)


def test_numpy_nibbles_accepted(burst):
    result = logic.read_check(np.array(burst.nibbles), np.int64(0), burst.words)
    assert result.errors == 0


@pytest.mark.parametrize("value", [0x0, 0xA, 0xF])
def test_stuck_or_garbage_input_does_not_lock(value):
    result = logic.read_check([value] * 32, 0)
    print(f"nibbles {value:#x}: locked {result.locked}, {result.checker_bits} bits")
    assert not result.locked and result.checker_bits == 0


# Bad input and broken runs

@pytest.mark.parametrize("nibbles, slip", [([], 0), ([16], 0), ([-1], 0), ([1.0], 0),
                                           ([1, 2], 16), ([1, 2], -1)])
def test_bad_read_input_raises(nibbles, slip):
    with pytest.raises(logic.LogicError):
        logic.read_check(nibbles, slip)


@pytest.mark.parametrize("words, seed", [(0, 1), (8, 128), (8, -1)])
def test_bad_burst_raises(words, seed):
    with pytest.raises(logic.LogicError):
        logic.write_burst(words=words, seed=seed)


def broken_copy(tmp_path, monkeypatch, name, old, new):
    folder = tmp_path / "logic"
    shutil.copytree(logic.LOGIC, folder)
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    monkeypatch.setattr(logic, "LOGIC", folder)


def test_compile_failure_raises(tmp_path, monkeypatch):
    broken_copy(tmp_path, monkeypatch, "prbs7_chk.sv", "endmodule", "")
    with pytest.raises(logic.LogicError, match="iverilog"):
        logic.read_check([1, 2, 3], 0)


def test_unknown_output_raises(tmp_path, monkeypatch):
    broken_copy(tmp_path, monkeypatch, "tx_gearbox.sv", "            nibble       <= 4'd0;\n", "")
    with pytest.raises(logic.LogicError, match="unknown output"):
        logic.write_burst(words=2)


def test_unfinished_run_raises(tmp_path, monkeypatch):
    broken_copy(tmp_path, monkeypatch, "tb/tb_read.sv", '$display("DONE");', "")
    with pytest.raises(logic.LogicError, match="vvp"):
        logic.read_check([1, 2, 3], 0)


# Best passing run of a sweep

def pass_run(tmp_path, passes, first=0):
    """pass_run in Icarus over one sweep. Returns start, length, cut and the tag of the run taken."""
    program = tmp_path / "pass_run.vvp"
    if not program.is_file():
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(logic.LOGIC / "pass_run.sv"),
                                   str(logic.LOGIC / "tb" / "tb_pass_run.sv")], capture_output=True, text=True)
        if compiled.returncode != 0:
            raise RuntimeError(f"iverilog failed: {compiled.stderr}")
    result = subprocess.run(["vvp", "-n", str(program), f"+passes={passes}", f"+first={first}"],
                            capture_output=True, text=True)
    names = ("START", "LENGTH", "CUT", "TAG")
    fields = {words[0]: int(words[1]) for words in (line.split() for line in result.stdout.splitlines())
              if len(words) == 2 and words[0] in names}
    if result.returncode != 0 or "DONE" not in result.stdout or len(fields) != len(names):
        raise RuntimeError(f"pass_run driver failed: {result.stdout}{result.stderr}")
    print(f"{passes} from {first}: {fields}")
    return fields["START"], fields["LENGTH"], fields["CUT"], fields["TAG"]


@pytest.mark.parametrize("passes, start, length, cut", [
    ("..###..#####..", 7, 5, 0),            # the longer second run
    ("..#####..###..", 2, 5, 0),            # the longer first run
    ("..###...###..", 2, 3, 0),             # the first of two equal runs
    (".###.###......", 1, 3, 0),            # and again closer together
    ("#######...####..", 10, 4, 0),         # a bounded run over a longer one cut by the first code
    ("..####...#######", 2, 4, 0),          # and over one still open at the last
    ("######..###..###.", 8, 3, 0),         # the first of two equal bounded runs beside a cut one
    ("########..####..", 10, 4, 0),         # a bounded run half as long as the cut one
    ("#########..####..", 0, 9, 1),         # one under half is noise at the cut run's edge
    ("##########.#....", 0, 10, 1),
    ("......#######..#", 6, 7, 0),
    ("#####........", 0, 5, 1),             # a cut run alone
    ("......######", 6, 6, 1),
    ("####....########", 8, 8, 1),          # the longer of two cut runs
    ("########....####", 0, 8, 1),
    ("######", 0, 6, 1),
    ("..##..", 2, 2, 0),
    ("#.", 0, 1, 1),
])
def test_pass_run_takes_bounded_runs_first(tmp_path, passes, start, length, cut):
    found = pass_run(tmp_path, passes)
    assert found[:3] == (start, length, cut)
    assert found[3] == start % 16


def test_pass_run_cut_is_judged_from_the_first_code_of_the_sweep(tmp_path):
    """A trim sweep starts inside the range, and a run that opens at its first code is cut."""
    assert pass_run(tmp_path, "####....###...", first=40)[:3] == (48, 3, 0)
    assert pass_run(tmp_path, ".####....###...", first=40)[:3] == (41, 4, 0)
    assert pass_run(tmp_path, "......#####", first=245)[:3] == (251, 5, 1)


def test_pass_run_without_a_pass_is_empty(tmp_path):
    """The sweep before the clear left a run behind, and the clear drops it."""
    assert pass_run(tmp_path, "......")[1] == 0


def test_pass_run_over_the_whole_range(tmp_path):
    assert pass_run(tmp_path, "#" * 256)[:3] == (0, 256, 1)


@pytest.mark.parametrize("passes, first", [("..#x#..", 0), ("", 0), ("###", 254)])
def test_pass_run_driver_rejects_a_bad_sweep(tmp_path, passes, first):
    with pytest.raises(RuntimeError):
        pass_run(tmp_path, passes, first)


# ZQ pauses and reruns in the bring-up

ZQ_SOURCES = ["bringup.sv", "zq_loop.sv", "tb/tb_zq_restart.sv"]
ZQ_TIMEOUT = 2500
CALIBRATION_CYCLES = 432
GOOD_CODES = {"pu": 49, "pd": 57}
ZQ_FLAGS = ("zq_timeout", "no_crossing", "confirm_miss", "pause_timeout")


def zq_restart(folder, scenario, source=None, **plusargs):
    """Run one scenario of tb_zq_restart. Returns the RESULT fields by label and the pause starts."""
    source = Path(source or logic.LOGIC)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "tb_zq_restart.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "tb_zq_restart", "-o", str(program)]
                              + [str(source / name) for name in ZQ_SOURCES], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed: {compiled.stderr}")
    arguments = [f"+scenario={scenario}"] + [f"+{key}={value}" for key, value in plusargs.items()]
    ran = subprocess.run(["vvp", "-n", str(program)] + arguments, capture_output=True, text=True, cwd=folder)
    lines = ran.stdout.splitlines()
    if ran.returncode != 0 or "DONE" not in lines or any(line.startswith("UNKNOWN") for line in lines):
        raise RuntimeError(f"tb_zq_restart {scenario} did not finish: {ran.stdout[-500:]}{ran.stderr[-500:]}")
    results, pauses, stuck = {}, [], []
    for line in lines:
        words = line.split()
        if words[:1] == ["RESULT"]:
            results[words[1]] = {key: int(value) for key, value in (word.split("=") for word in words[2:])}
        elif words[:1] == ["PAUSE"]:
            pauses.append(int(words[-1]))
        elif words[:1] == ["STUCK"]:
            stuck.append(words[1])
    print(f"{scenario}: {results}, pauses at {pauses}, stuck {stuck}")
    return results, pauses, stuck


def calibrated(result):
    return (result["state"] == 4 and result["zq_ok"] == 1 and not any(result[flag] for flag in ZQ_FLAGS)
            and (result["pu"], result["pd"]) == (GOOD_CODES["pu"], GOOD_CODES["pd"]))


def test_zq_bench_plain_run(tmp_path):
    results, _, stuck = zq_restart(tmp_path, "plain")
    assert calibrated(results["plain"]) and not stuck
    assert CALIBRATION_CYCLES < results["plain"]["cycles"] < CALIBRATION_CYCLES + 60


def test_late_pause_restarts_the_zq_timeout(tmp_path):
    results, pauses, stuck = zq_restart(tmp_path, "late", pauses=5)
    assert len(pauses) == 5 and not stuck
    assert pauses[-1] > ZQ_TIMEOUT - CALIBRATION_CYCLES
    assert calibrated(results["late"])


def test_zq_timeout_held_through_a_pause_fails_late(tmp_path):
    source = tmp_path / "logic"
    shutil.copytree(logic.LOGIC, source)
    path = source / "bringup.sv"
    text = path.read_text()
    old = "                    end else if (zq_paused) begin\n                        timer <= 32'd0;\n"
    assert old in text
    path.write_text(text.replace(old, "                    end else if (zq_paused) begin\n                        timer <= timer;\n"))
    results, _, _ = zq_restart(tmp_path / "run", "late", source=source, pauses=5)
    assert results["late"]["state"] == 5 and results["late"]["zq_timeout"] == 1


def test_zq_command_after_a_missing_rzq_clears_the_flags(tmp_path):
    results, _, stuck = zq_restart(tmp_path, "missing_rzq")
    failed = results["failed"]
    assert not stuck
    assert failed["state"] == 5 and failed["zq_timeout"] == 1 and failed["no_crossing"] == 1
    assert (failed["pu"], failed["pd"]) == (64, 64)
    assert ZQ_TIMEOUT < failed["cycles"] < ZQ_TIMEOUT + 60
    assert calibrated(results["rerun"])


def test_zq_command_after_a_pause_timeout_clears_the_flag(tmp_path):
    results, _, stuck = zq_restart(tmp_path, "long_pause")
    failed = results["failed"]
    assert not stuck
    assert failed["state"] == 5 and failed["pause_timeout"] == 1 and failed["zq_timeout"] == 0
    assert 10000 < failed["cycles"] < 10000 + CALIBRATION_CYCLES
    assert calibrated(results["rerun"])


def test_repeated_pauses_end_on_the_pause_timeout(tmp_path):
    # each pause holds about 552 cycles (50, the synchroniser and 500 quiet) of a 900-cycle period
    results, _, stuck = zq_restart(tmp_path, "repeat", length=50, period=900)
    result = results["repeat"]
    assert not stuck
    assert result["state"] == 5 and result["pause_timeout"] == 1 and result["zq_timeout"] == 0
    assert 15000 < result["cycles"] < 18000


def test_pause_timeout_per_pause_never_ends_repeated_pauses(tmp_path):
    source = tmp_path / "logic"
    shutil.copytree(logic.LOGIC, source)
    path = source / "zq_loop.sv"
    text = path.read_text()
    old = "                quiet_count <= 16'd0;\n            end else begin\n"
    assert text.count(old) == 1
    path.write_text(text.replace(old, "                quiet_count <= 16'd0;\n                pause_count <= 16'd0;\n"
                                      "            end else begin\n"))
    _, _, stuck = zq_restart(tmp_path / "run", "repeat", source=source, length=50, period=900)
    assert stuck == ["repeat"]


def test_zq_bench_rejects_an_unknown_scenario(tmp_path):
    with pytest.raises(RuntimeError, match="did not finish"):
        zq_restart(tmp_path, "unplanned")
