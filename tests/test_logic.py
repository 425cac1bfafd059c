"""Data-path and ZQ logic in Icarus"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dqslice import logic, logicbench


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


# Tracking updates, bus hold and ZQ in mission

TRACK_SOURCES = [name for name in logicbench.SOURCES if name != "rd_train.sv"] + [
    "tb/tb_rd_train_model.sv", "tb/tb_track.sv"]
UNIT_CYCLES = 16384
QUIET_CYCLES = 500
UPDATE_TIMEOUT = 25000
STATUS_BITS = {"zq_no_crossing": 11, "zq_pause_timeout": 13, "track_lost": 18, "zq_mission_fail": 19,
               "update_timeout": 20, "command_lost": 21, "bus_hold": 22, "updating": 23, "step_wait": 24}


def track_bench(folder, scenario, source=None):
    """Run one scenario of tb_track. Returns its events as (name, fields) in time order."""
    source = Path(source or logic.LOGIC)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "tb_track.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "tb_track", "-o", str(program)]
                              + [str(source / name) for name in TRACK_SOURCES], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed: {compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(program), f"+scenario={scenario}"], capture_output=True, text=True,
                         cwd=folder)
    lines = ran.stdout.splitlines()
    if ran.returncode != 0 or "DONE" not in lines or any(line.startswith("UNKNOWN_") for line in lines):
        raise RuntimeError(f"tb_track {scenario} did not finish: {ran.stdout[-500:]}{ran.stderr[-500:]}")
    events = []
    for line in lines:
        head, _, rest = line.partition(" ")
        if not head.isupper() or "=" not in rest:
            continue
        rest, _, name = rest.partition("name=")
        fields = {key: int(value) for key, value in (word.split("=") for word in rest.split())}
        if name:
            fields["name"] = name
        events.append((head, fields))
    print(f"{scenario}: {len(events)} events, {events[-1]}")
    return events


def each(events, kind, start=0, end=None):
    """Events of one kind within cycles start to end."""
    end = float("inf") if end is None else end
    return [fields for name, fields in events if name == kind and start <= fields["cycle"] <= end]


def mark(events, name, after=0):
    return next(fields["cycle"] for kind, fields in events
                if kind == "MARK" and fields["name"] == name and fields["cycle"] >= after)


def register(events, name, after=0):
    return next(fields["value"] for kind, fields in events
                if kind == "REG" and fields["name"] == name and fields["cycle"] >= after)


def raised(value):
    return {flag for flag, bit in STATUS_BITS.items() if value >> bit & 1}


def bus_rule_breaks(events):
    """Mission commands in a hold, an update on a busy bus, codes or a ZQ pair changed during a
    burst or an update, a timer rerun outside mission, and unknown outputs."""
    breaks = [f"{kind} in a hold at {fields['cycle']}" for kind, fields in events
              if kind in ("READ", "WRITE") and fields["hold"]]
    breaks += [f"update on a busy bus at {fields['cycle']}" for fields in each(events, "UPDATE")
               if fields["gate"] or fields["write"] or not fields["hold"]]
    breaks += [f"delay changed in a burst at {fields['cycle']}" for fields in each(events, "DELAY")
               if fields["rd_en"] or fields["odt_en"] or fields["oe"]]
    breaks += [f"pair changed in a burst or update at {fields['cycle']}" for fields in each(events, "PAIR")
               if fields["rd_en"] or fields["odt_en"] or fields["oe"] or fields["updating"]]
    breaks += [f"ZQ rerun in a hold at {fields['cycle']}" for fields in each(events, "ZQSTART") if fields["hold"]]
    result = each(events, "RESULT")[0]
    if result["unknown"] or not result["checked"]:
        breaks.append(f"{result['unknown']} unknown outputs in {result['checked']} checks")
    return breaks


def hold_spans(events):
    """(rise, fall) cycles of each bus hold."""
    levels = each(events, "HOLD")
    return [(rise["cycle"], fall["cycle"]) for rise, fall in zip(levels[::2], levels[1::2])]


def test_timer_fires_at_the_interval_and_not_at_zero(tmp_path):
    events = track_bench(tmp_path, "timer")
    entry = each(events, "STATE")[-1]
    ticks = [fields["cycle"] for fields in each(events, "TICK")]
    starts = each(events, "ZQSTART", entry["cycle"])
    updates = [fields["cycle"] for fields in each(events, "UPDATE")]
    print("mission", entry, "ticks", ticks, "ZQ", starts, "updates", updates)
    assert not bus_rule_breaks(events)
    assert register(events, "track") == 2 and register(events, "window") == 34 * 256 + 4
    assert abs(register(events, "interval") * UNIT_CYCLES * 2e-9 - 0.1) < 1e-4
    assert entry["state"] == 4 and ticks[0] - entry["cycle"] == UNIT_CYCLES - 1
    assert [b - a for a, b in zip(ticks, ticks[1:])] == [UNIT_CYCLES, 2 * UNIT_CYCLES, 2 * UNIT_CYCLES]
    assert not each(events, "TICK", mark(events, "interval 0"))
    assert [fields["cycle"] - 1 for fields in starts] == ticks and all(fields["state"] == 4 for fields in starts)
    # each timer update follows the ZQ rerun of its tick
    assert len(updates) == 4 and all(CALIBRATION_CYCLES < u - t < CALIBRATION_CYCLES + 10
                                     for t, u in zip(ticks, updates))


def test_request_waits_for_the_bus_and_keeps_commands(tmp_path):
    events = track_bench(tmp_path, "request")
    spans = hold_spans(events)
    requests = [fields["cycle"] for fields in each(events, "REQUEST")]
    updates = [fields["cycle"] for fields in each(events, "UPDATE")]
    print("requests", requests, "updates", updates, "holds", spans)
    assert not bus_rule_breaks(events)

    # stand-in update on an idle bus: update 3 cycles after the request, bus held for 3
    assert updates[0] - requests[0] == 3 and spans[0] == (requests[0] + 2, requests[0] + 5)

    # a read or a write in flight delays the update until its end
    read = each(events, "READ", mark(events, "read then request"))[0]["cycle"]
    write = each(events, "WRITE", mark(events, "write then request"))[0]["cycle"]
    assert updates[1] >= read + 19 and updates[2] >= write + 12

    # commands given in a hold, in either order, are served after it, the read first
    for phase, span in (("read then write kept", spans[1]), ("write then read kept", spans[2])):
        served = [(kind, fields["cycle"]) for kind, fields in events
                  if kind in ("READ", "WRITE") and mark(events, phase) <= fields["cycle"]]
        print(phase, span, served[:2])
        assert served[:2] == [("READ", span[1]), ("WRITE", span[1] + 19)]

    # reads held high resume at the end of the hold
    assert each(events, "READ", spans[3][1], spans[3][1])

    # a second read in one hold is lost with the flag, which the clear bit drops
    assert "command_lost" in raised(register(events, "status", mark(events, "two reads in a hold")))
    assert "command_lost" not in raised(register(events, "status cleared"))
    assert len(each(events, "READ", spans[4][0], mark(events, "zq command in an update"))) == 1

    # a ZQ command during an update waits for its end
    zq_state = [fields for fields in each(events, "STATE", mark(events, "zq command")) if fields["state"] == 2]
    assert zq_state[0]["cycle"] == spans[5][1] + 1
    assert each(events, "RESULT")[0]["state"] == 4


def step_findings(events):
    """What the step scenario breaks: reads before the update that follows each step, an update
    before the supply has been settled and quiet, a step within an update that does not restart it."""
    findings = bus_rule_breaks(events)
    spans = hold_spans(events)
    updates = [fields["cycle"] for fields in each(events, "UPDATE")]
    settled = [fields["cycle"] for kind, fields in events if kind == "MARK" and fields["name"] == "settled"]
    reads = [fields["cycle"] for fields in each(events, "READ")]
    writes = [fields["cycle"] for fields in each(events, "WRITE")]
    restarts = [fields["cycle"] for fields in each(events, "RESTART")]
    steps = [fields["cycle"] for fields in each(events, "STEP")]
    print("steps", steps, "settled", settled, "updates", updates, "holds", spans, "reads", reads,
          "writes", writes, "restarts", restarts)
    if len(updates) != 3 or len(settled) != 3 or len(steps) != 3:
        return findings + [f"{len(updates)} updates, {len(settled)} settled reports, {len(steps)} steps"]
    for update, report in zip(updates[:1] + updates[2:], settled[:1] + settled[2:]):
        if update < report + QUIET_CYCLES:
            findings.append(f"update at {update}, {update - report} cycles after the settled report")
    if updates[1] < settled[1] + QUIET_CYCLES:
        findings.append(f"second update at {updates[1]} before the quiet time")
    if reads != [spans[0][1], spans[2][1]]:
        findings.append(f"reads at {reads}, not at the ends of the first and third updates")
    if not writes or writes[0] > mark(events, "write") + 3:
        findings.append(f"write held by the step: {writes}")
    if restarts != [steps[2] + 1]:
        findings.append(f"restarts at {restarts} for a step at {steps[2]}")
    if raised(register(events, "status")) & {"step_wait", "bus_hold", "updating"}:
        findings.append("still holding at the end")
    return findings


def test_supply_step_holds_reads_until_the_update_after_it(tmp_path):
    events = track_bench(tmp_path, "step")
    assert step_findings(events) == []
    assert each(events, "RESULT")[0]["restarts"] == 1


def test_step_update_without_the_quiet_time_is_caught(tmp_path):
    source = tmp_path / "logic"
    shutil.copytree(logic.LOGIC, source)
    path = source / "track_ctrl.sv"
    text = path.read_text()
    old = "    assign step_ready = (quiet_count == QUIET_BITS'(QUIET_CYCLES));\n"
    assert text.count(old) == 1
    path.write_text(text.replace(old, "    assign step_ready = settled_sync[1];\n"))
    findings = step_findings(track_bench(tmp_path / "run", "step", source=source))
    assert any("cycles after the settled report" in finding for finding in findings)


@pytest.mark.parametrize("name, old, new, broken", [
    ("dq_ctrl_top.sv", "&& !read_hold && bus_free;", "&& bus_free;", "READ in a hold"),
    ("track_ctrl.sv", "end else if (!bus_busy) begin", "end else begin", "update on a busy bus"),
])
def test_broken_bus_hold_is_caught(tmp_path, name, old, new, broken):
    source = tmp_path / "logic"
    shutil.copytree(logic.LOGIC, source)
    path = source / name
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    breaks = bus_rule_breaks(track_bench(tmp_path / "run", "request", source=source))
    print(breaks[:3])
    assert any(broken in line for line in breaks)


def test_zq_on_the_timer_keeps_mission_and_the_last_pair(tmp_path):
    events = track_bench(tmp_path, "zq")
    entry = next(fields for fields in each(events, "STATE") if fields["state"] == 4)
    ticks = [fields["cycle"] for fields in each(events, "TICK")]
    pairs = each(events, "PAIR", entry["cycle"])
    missing = raised(register(events, "status", mark(events, "rzq removed")))
    paused = raised(register(events, "status", mark(events, "vddq changing")))
    result = each(events, "RESULT")[0]
    print("ticks", ticks, "pairs", pairs, "flags", missing, paused)
    assert not bus_rule_breaks(events)
    command = mark(events, "zq command in a rerun")
    assert entry["state"] == 4 and len(ticks) == 4
    assert all(fields["state"] == 4 for fields in each(events, "ZQSTART", entry["cycle"], command))

    # the first rerun lands its new pair, the two failed ones keep it
    assert [(fields["pu"], fields["pd"]) for fields in pairs] == [(49, 58)]
    assert ticks[0] < pairs[0]["cycle"] < ticks[1]
    assert {"zq_mission_fail", "zq_no_crossing"} <= missing
    assert {"zq_mission_fail", "zq_pause_timeout"} <= paused and "zq_no_crossing" not in paused
    assert (result["state"], result["pu"], result["pd"]) == (4, 49, 58)

    # reads go on while ZQ runs, and each tick's update follows its rerun
    assert each(events, "READ", ticks[0] + 2, pairs[0]["cycle"])
    assert result["updates"] == 3

    # a ZQ command during the fourth rerun stops it and starts its own calibration
    states = [fields["state"] for fields in each(events, "STATE", command)]
    restarts = each(events, "ZQSTART", command)
    print("after the command", states, restarts)
    assert states == [2, 4] and [fields["state"] for fields in restarts] == [2]
    assert restarts[0]["cycle"] <= command + 6
    after = raised(register(events, "status after command"))
    assert "zq_mission_fail" in after and not after & {"zq_no_crossing", "zq_pause_timeout"}


def test_track_lost_starts_training_and_sets_its_flag(tmp_path):
    events = track_bench(tmp_path, "lost")
    ends = each(events, "END")
    states = [(fields["cycle"], fields["state"]) for fields in each(events, "STATE")]
    updates = [fields["cycle"] for fields in each(events, "UPDATE")]
    print("ends", ends, "states", states)
    assert not bus_rule_breaks(events)
    assert ends[0]["lost"] == 1 and (ends[0]["cycle"] + 2, 3) in states
    assert "track_lost" in raised(register(events, "status"))
    assert not raised(register(events, "status cleared")) & {"track_lost", "update_timeout"}

    # an update that never ends is stopped by its time-out and retrained
    assert ends[1]["abort"] == 1 and ends[1]["cycle"] == updates[1] + UPDATE_TIMEOUT - 1
    assert (ends[1]["cycle"] + 2, 3) in states and states[-1][1] == 4
    assert raised(register(events, "status", mark(events, "hang"))) & {"update_timeout", "track_lost"} == {
        "update_timeout"}


def test_reset_during_an_update_leaves_no_unknown_output(tmp_path):
    events = track_bench(tmp_path, "reset")
    result = each(events, "RESULT")[0]
    print(result)
    assert not bus_rule_breaks(events)
    assert result["checked"] > 5000 and result["unknown"] == 0
    assert result["state"] == 4 and result["updates"] == 2 and result["delay"] == 101


def test_track_bench_rejects_an_unknown_scenario(tmp_path):
    with pytest.raises(RuntimeError, match="did not finish"):
        track_bench(tmp_path, "unplanned")
