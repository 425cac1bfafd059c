"""ngspice log checks"""

import ast
import os
import re
import resource
import signal
import sys
import threading
import time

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


# step limits of repeated runs

DECK = "title\nR1 a 0 1k\n.tran 3p 4900p 0 3p uic\n.control\nrun\n.endc\n.end\n"


def test_max_step_is_read_and_set():
    assert spice.max_step_ps(DECK) == 3.0
    finer = spice.with_max_step(DECK, 1.5)
    assert ".tran 1.5p 4900p 0p 1.5p uic\n" in finer
    assert spice.max_step_ps(finer) == 1.5
    # a longer print step is cut, a shorter one kept, a kept window stays
    assert ".tran 4p 20000p 12000p 4p uic" in spice.with_max_step("x\n.tran 50p 20n 12n uic\n", 4)
    assert ".tran 0.5p 1000p 0p 2p" in spice.with_max_step("x\n.tran 0.5p 1000p\n", 2)


def test_deck_without_limit_has_no_finer_steps():
    assert spice.max_step_ps("x\n.tran 1p 20000p 0 uic\n") is None
    assert spice.finer_steps("x\n.tran 1p 20000p 0 uic\n") == ()
    assert spice.finer_steps(DECK) == (2.0, 1.0)
    assert spice.finer_steps("x\n.tran 4p 1n 0 4p\n") == (2.667, 1.333)


@pytest.mark.parametrize("deck", ["no analysis\n.end\n", DECK + ".tran 1p 1n\n", "x\n.tran 1p\n",
                                  "x\n.tran 1q 1n 0 1p\n"])
def test_garbled_tran_line_raises(deck):
    with pytest.raises(spice.SpiceError):
        spice.with_max_step(deck, 2.0)


def test_nonpositive_limit_raises():
    with pytest.raises(spice.SpiceError):
        spice.with_max_step(DECK, 0)


def _fake_runs(monkeypatch, failures):
    """Replace ngspice with a stub that fails the first `failures` runs."""
    calls = []

    def once(deck, folder, name, timeout, nice=0):
        calls.append((name, spice.max_step_ps(deck)))
        if len(calls) <= failures:
            error = spice.SpiceError(f"ngspice exited 1 in {name}")
            error.cpu_s = 10.0 ** len(calls)
            raise error
        return spice.Result({"done": 1.0}, "log", 10.0 ** len(calls))
    monkeypatch.setattr(spice, "_run_once", once)
    return calls


def test_failed_run_is_repeated_at_a_finer_step(monkeypatch, tmp_path):
    calls = _fake_runs(monkeypatch, 1)
    said = []
    result = spice.run(DECK, tmp_path, "seed4", repeat_steps=(2.0, 1.0), log=said.append)
    figures, _ = result
    assert figures == {"done": 1.0}
    # the failed run's CPU time counts with the repeat's
    assert result.cpu_s == pytest.approx(110.0)
    assert calls == [("seed4", 3.0), ("seed4_repeat1", 2.0)]
    assert len(said) == 1 and "seed4 failed" in said[0] and "2 ps" in said[0]


def test_repeats_that_all_fail_raise_every_failure(monkeypatch, tmp_path):
    calls = _fake_runs(monkeypatch, 3)
    with pytest.raises(spice.SpiceError, match="seed4_repeat2") as caught:
        spice.run(DECK, tmp_path, "seed4", repeat_steps=(2.0, 1.0), log=lambda _: None)
    assert [step for _, step in calls] == [3.0, 2.0, 1.0]
    assert caught.value.cpu_s == pytest.approx(1110.0)


def test_run_without_repeats_fails_at_once(monkeypatch, tmp_path):
    calls = _fake_runs(monkeypatch, 1)
    with pytest.raises(spice.SpiceError, match="exited 1 in seed4$") as caught:
        spice.run(DECK, tmp_path, "seed4")
    assert len(calls) == 1 and caught.value.cpu_s == pytest.approx(10.0)


@pytest.mark.parametrize("token, ps", [("3p", 3.0), ("3ps", 3.0), ("2n", 2000.0), ("1e-9", 1000.0),
                                       ("500f", 0.5), ("0", 0.0)])
def test_times_read_in_picoseconds(token, ps):
    assert spice._picoseconds(token) == pytest.approx(ps)


def test_unknown_device_model_voids_a_run():
    with pytest.raises(spice.SpiceError):
        spice.check_log("Circuit: probe\nUnknown model type bsimcmg_va - ignored\n")


def test_spiceinit_is_never_seen_half_written(tmp_path):
    import threading

    spice.write_spiceinit(tmp_path)
    whole = (tmp_path / ".spiceinit").read_text()
    (tmp_path / ".spiceinit").write_text("stale\n")
    seen, stop = set(), threading.Event()

    def read():
        while not stop.is_set():
            seen.add((tmp_path / ".spiceinit").read_text())

    reader = threading.Thread(target=read)
    reader.start()
    writers = [threading.Thread(target=spice.write_spiceinit, args=(tmp_path,)) for _ in range(8)]
    for writer in writers:
        writer.start()
    for writer in writers:
        writer.join()
    stop.set()
    reader.join()
    assert seen <= {"stale\n", whole}
    assert (tmp_path / ".spiceinit").read_text() == whole
    assert not list(tmp_path.glob(".spiceinit.*"))


def test_draw_runs_start_ngspice_niced(tmp_path, monkeypatch):
    commands = []

    def done(command, folder, timeout=None):
        commands.append(command)
        return 0, "done = 1\n", 0.5

    monkeypatch.setattr(spice, "run_command", done)
    assert spice.run(DECK, tmp_path, "nominal").cpu_s == 0.5
    spice.run(DECK, tmp_path, "seed3", nice=spice.DRAW_NICE)
    assert commands[0] == ["ngspice", "-b", "nominal.sp"]
    assert commands[1] == ["nice", "-n", "10", "ngspice", "-b", "seed3.sp"]


# Slots for ngspice runs

def test_slot_count_from_the_variable(monkeypatch):
    monkeypatch.setenv(spice.SLOTS_VARIABLE, "3")
    assert spice.slot_count() == 3
    monkeypatch.delenv(spice.SLOTS_VARIABLE)
    assert spice.slot_count() == (os.cpu_count() or 1)


@pytest.mark.parametrize("text", ["", "two", "1.5", "0", "-2"])
def test_slot_count_refuses_a_garbled_or_empty_count(monkeypatch, text):
    monkeypatch.setenv(spice.SLOTS_VARIABLE, text)
    with pytest.raises(spice.SpiceError, match=spice.SLOTS_VARIABLE):
        spice.slot_count()


def test_one_slot_holds_runs_one_at_a_time(monkeypatch, tmp_path):
    print("slots: with one slot a second run waits until the first lets go")
    monkeypatch.setenv(spice.SLOTS_VARIABLE, "1")
    order = []
    first_in = threading.Event()
    release = threading.Event()

    def first():
        with spice.run_slot(tmp_path):
            order.append("first in")
            first_in.set()
            release.wait(timeout=30)
            order.append("first out")

    def second():
        first_in.wait(timeout=30)
        with spice.run_slot(tmp_path):
            order.append("second in")

    threads = [threading.Thread(target=first), threading.Thread(target=second)]
    for thread in threads:
        thread.start()
    first_in.wait(timeout=30)
    # the second thread polls for the slot while the first holds it
    for _ in range(20):
        spice.time.sleep(spice.SLOT_POLL_S)
    assert order == ["first in"]
    release.set()
    for thread in threads:
        thread.join(timeout=30)
    assert order == ["first in", "first out", "second in"]


def test_two_slots_hold_two_runs_at_once(monkeypatch, tmp_path):
    monkeypatch.setenv(spice.SLOTS_VARIABLE, "2")
    with spice.run_slot(tmp_path) as one, spice.run_slot(tmp_path) as two:
        assert one != two and {one.name, two.name} == {"slot0", "slot1"}


# Own CPU time of each run

# a child that burns CPU by a count of loop passes, not by seconds
BURN = "import sys\ntotal = 0\nfor index in range(int(sys.argv[1])):\n    total += index\n"
UNIT = 4_000_000


# Each child prints its own CPU time as its last act, which the run's figure must match
# within the interpreter's exit. CPU time for the same loop varies by up to a factor of 2
# from run to run on this machine's shared cores, so a count of loop passes alone is no
# known answer.
SELF_CPU = """import resource
usage = resource.getrusage(resource.RUSAGE_SELF)
print("self_cpu", usage.ru_utime + usage.ru_stime)
"""
EXIT_CPU_S = 0.05

# a child that burns a unit, says so, waits for a word from the test, then ends
BURN_AND_WAIT = BURN + """import os, time
open(sys.argv[2], "w").close()
for poll in range(6000):
    if os.path.exists(sys.argv[3]):
        break
    time.sleep(0.01)
else:
    sys.exit(3)
""" + SELF_CPU


def _self_cpu(text):
    lines = [line.split() for line in text.splitlines() if line.startswith("self_cpu ")]
    assert len(lines) == 1, f"no self_cpu line in {text!r}"
    return float(lines[0][1])


def test_run_cpu_is_its_own_against_a_run_ending_beside_it(tmp_path):
    print("cpu: a child that burns a unit and waits, while another burns a unit and ends")
    burned, release = tmp_path / "burned", tmp_path / "release"
    found = {}

    def long_run():
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        found["long"] = spice.run_command([sys.executable, "-c", BURN_AND_WAIT, str(UNIT), str(burned),
                                           str(release)], tmp_path)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        found["window"] = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime

    # the short run ends inside the long one's window
    long_thread = threading.Thread(target=long_run)
    long_thread.start()
    for poll in range(6000):
        if burned.exists():
            break
        time.sleep(0.01)
    assert burned.exists(), "the long run never burned its unit"
    short_code, short_text, short_cpu = spice.run_command([sys.executable, "-c", BURN + SELF_CPU, str(UNIT)],
                                                          tmp_path)
    release.touch()
    long_thread.join(timeout=120)
    long_code, long_text, long_cpu = found["long"]
    long_self, short_self = _self_cpu(long_text), _self_cpu(short_text)
    print(f"  long {long_cpu:.3f} s (its own count {long_self:.3f}), short {short_cpu:.3f} s "
          f"(its own count {short_self:.3f}), children's window over the long run {found['window']:.3f} s")
    assert long_code == 0 and short_code == 0
    assert short_self > 4 * EXIT_CPU_S
    assert long_self <= long_cpu <= long_self + EXIT_CPU_S
    assert short_self <= short_cpu <= short_self + EXIT_CPU_S
    # the old window held both children
    assert found["window"] == pytest.approx(long_cpu + short_cpu, abs=0.01)


def test_killed_run_gives_its_signal_and_its_cpu(tmp_path):
    print("cpu: a child that burns a unit and then kills itself")
    script = BURN + "import os, signal\nos.kill(os.getpid(), signal.SIGKILL)\n"
    code, _, cpu = spice.run_command([sys.executable, "-c", script, str(UNIT)], tmp_path)
    print(f"  exit {code}, {cpu:.2f} CPU s")
    assert code == -signal.SIGKILL and cpu > 0.05


def test_killed_ngspice_fails_the_run_with_its_cpu(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_command", lambda command, folder, timeout=None: (-9, "Circuit: x\n", 1.5))
    with pytest.raises(spice.SpiceError, match="exited -9") as caught:
        spice.run(DECK, tmp_path, "killed")
    assert caught.value.cpu_s == 1.5
    assert spice.booked_runs(tmp_path) == [(tmp_path.resolve(), "killed", 1.5)]


def test_output_of_a_run_is_stdout_then_stderr(tmp_path):
    script = "import sys\nprint('figure = 1')\nprint('note', file=sys.stderr)\n"
    code, text, _ = spice.run_command([sys.executable, "-c", script], tmp_path)
    assert code == 0 and text == "figure = 1\nnote\n"


def test_time_out_kills_the_run(tmp_path):
    with pytest.raises(spice.subprocess.TimeoutExpired):
        spice.run_command([sys.executable, "-c", "import time\ntime.sleep(30)"], tmp_path, timeout=0.3)


def test_ngspice_run_books_its_own_cpu(tmp_path):
    print("cpu: a real ngspice run returns and books its own CPU time")
    result = spice.run("cpu\nR1 a 0 1k\nV1 a 0 1\n.tran 1p 10n\n.control\nrun\n.endc\n.end\n", tmp_path, "small")
    booked = spice.booked_runs(tmp_path)
    print(f"  {result.cpu_s:.3f} CPU s")
    assert result.cpu_s > 0 and booked == [(tmp_path.resolve(), "small", result.cpu_s)]
    assert spice.booked_cpu_s(tmp_path.parent) >= result.cpu_s


CPU_READERS = re.compile(r"RUSAGE_CHILDREN|RUSAGE_BOTH|children_user|children_system|os\.times\(|process_cpu_s\(")


def cpu_window_faults(text):
    """Places where a module's source could take CPU time as a difference of process totals.

    A module may read a total on one line, at the end of main or in a function called once;
    a second line, or a reading helper called twice, can take a difference across a window.
    """
    tree = ast.parse(text)
    lines = [number for number, line in enumerate(text.splitlines(), 1) if CPU_READERS.search(line)]
    faults = [f"totals read at lines {lines}"] if len(lines) > 1 else []
    for number in lines:
        functions = [node for node in ast.walk(tree) if isinstance(node, ast.FunctionDef)
                     and node.lineno <= number <= node.end_lineno]
        if not functions:
            continue
        name = max(functions, key=lambda node: node.lineno).name
        calls = sum(1 for node in ast.walk(tree) if isinstance(node, ast.Call)
                    and ast.unparse(node.func).split(".")[-1] == name)
        if name != "main" and calls > 1:
            faults.append(f"{name} reads a total at line {number} and is called at {calls} places")
    return faults


def test_no_module_takes_cpu_time_across_a_window():
    print("cpu: outside spice.py a module reads a process's CPU total once at most")
    for path in sorted((spice.ROOT / "dqslice").glob("*.py")):
        if path.name != "spice.py":
            faults = cpu_window_faults(path.read_text())
            print(f"  {path.name}: {'; '.join(faults) or 'no window'}")
            assert not faults, path.name


@pytest.mark.parametrize("text", [
    "import os\n\ndef _cpu():\n    return os.times().children_user\n\n"
    "def run():\n    before = _cpu()\n    go()\n    return _cpu() - before\n",
    "import resource\n\ndef run():\n    before = resource.getrusage(resource.RUSAGE_CHILDREN)\n    go()\n"
    "    after = resource.getrusage(resource.RUSAGE_CHILDREN)\n",
])
def test_window_check_catches_a_difference(text):
    assert cpu_window_faults(text)


def test_window_check_passes_one_total_at_the_end():
    assert cpu_window_faults("from . import spice\n\ndef main():\n    go()\n    print(spice.process_cpu_s())\n") == []
