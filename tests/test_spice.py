"""ngspice log checks"""

import os
import re
import threading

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
            raise spice.SpiceError(f"ngspice exited 1 in {name}")
        return {"done": 1.0}, "log"
    monkeypatch.setattr(spice, "_run_once", once)
    return calls


def test_failed_run_is_repeated_at_a_finer_step(monkeypatch, tmp_path):
    calls = _fake_runs(monkeypatch, 1)
    said = []
    figures, _ = spice.run(DECK, tmp_path, "seed4", repeat_steps=(2.0, 1.0), log=said.append)
    assert figures == {"done": 1.0}
    assert calls == [("seed4", 3.0), ("seed4_repeat1", 2.0)]
    assert len(said) == 1 and "seed4 failed" in said[0] and "2 ps" in said[0]


def test_repeats_that_all_fail_raise_every_failure(monkeypatch, tmp_path):
    calls = _fake_runs(monkeypatch, 3)
    with pytest.raises(spice.SpiceError, match="seed4_repeat2"):
        spice.run(DECK, tmp_path, "seed4", repeat_steps=(2.0, 1.0), log=lambda _: None)
    assert [step for _, step in calls] == [3.0, 2.0, 1.0]


def test_run_without_repeats_fails_at_once(monkeypatch, tmp_path):
    calls = _fake_runs(monkeypatch, 1)
    with pytest.raises(spice.SpiceError, match="exited 1 in seed4$"):
        spice.run(DECK, tmp_path, "seed4")
    assert len(calls) == 1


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

    class Done:
        returncode, stdout, stderr = 0, "done = 1\n", ""

    monkeypatch.setattr(spice.subprocess, "run", lambda command, **options: commands.append(command) or Done())
    spice.run(DECK, tmp_path, "nominal")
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
