"""Logic bench: reset test, pass runs, verdicts, bring-up and the planted fault"""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dqslice import lane, logicbench, spice, training
from dqslice import model as link

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cocotb"))
import dq_ctrl_cases as cases  # noqa: E402

FAULT = ROOT / "tests" / "faults" / "zq_confirm_straddle.patch"


# Reset test

def test_reset_test_passes(tmp_path):
    outcome = logicbench.reset_test(tmp_path)
    print("reset test", outcome)
    assert outcome.passed and outcome.ran


def patched_logic(tmp_path, name, old, new):
    """A copy of logic/ with one line of one file replaced."""
    logic = tmp_path / "logic"
    shutil.copytree(ROOT / "logic", logic)
    source = logic / name
    text = source.read_text()
    assert text.count(old) == 1
    source.write_text(text.replace(old, new))
    return logic


def test_reset_test_catches_an_unreset_output(tmp_path):
    logic = patched_logic(tmp_path, "rd_gate.sv", "            odt_en <= 1'b0;\n", "")
    outcome = logicbench.reset_test(tmp_path / "run", logic=logic)
    print("reset test without the odt_en reset", outcome)
    assert outcome.ran and not outcome.passed
    assert "UNKNOWN" in outcome.message


def test_reset_test_catches_an_unreset_trim(tmp_path):
    logic = patched_logic(tmp_path, "rd_train.sv", "            trim_code       <= 6'd0;\n", "")
    outcome = logicbench.reset_test(tmp_path / "run", logic=logic)
    print("reset test without the trim reset", outcome)
    assert outcome.ran and not outcome.passed
    assert "UNKNOWN" in outcome.message


def test_reset_test_that_cannot_compile_did_not_run(tmp_path):
    logic = tmp_path / "logic"
    shutil.copytree(ROOT / "logic", logic)
    (logic / "dq_ctrl_top.sv").write_text("module dq_ctrl_top (\n")
    outcome = logicbench.reset_test(tmp_path / "run", logic=logic)
    print(outcome.message)
    assert not outcome.ran and not outcome.passed


def test_reset_test_catches_an_unreset_boost(tmp_path):
    logic = patched_logic(tmp_path, "apb_regs.sv", "            ctle_boost      <= BOOST_DEFAULT;\n", "")
    outcome = logicbench.reset_test(tmp_path / "run", logic=logic)
    print("reset test without the boost reset", outcome)
    assert outcome.ran and not outcome.passed
    assert "UNKNOWN" in outcome.message and "boost xx" in outcome.message


# Word alignment in read training

def burst_word(bit):
    return sum(value << k for k, value in enumerate(link.TRAINING_PATTERN[bit]))


def train_at_slip(tmp_path, slip, flip=None, logic=ROOT / "logic", bands=(), moved=(), room=None):
    """rd_train in Icarus against ideal reads of both bursts delayed by slip bits, optionally
    with one bit flipped in each. bands, up to three (first, last, slip), limit the reads that
    pass to those delay codes, each band at its own slip. moved, in the same form, replaces
    the bands for a bit whose VREF is off code 64. room is band_room, 34 unless given."""
    program = tmp_path / "rd_train_words.vvp"
    if not program.is_file():
        subprocess.run(["iverilog", "-g2012", "-o", str(program), str(logic / "pass_run.sv"),
                        str(logic / "rd_train.sv"), str(ROOT / "logic" / "tb" / "tb_rd_train_words.sv")],
                       check=True, capture_output=True)
    command = ["vvp", "-n", str(program), f"+even={burst_word(0):08x}", f"+odd={burst_word(1):08x}",
               f"+slip={slip}"]
    if flip is not None:
        command.append(f"+flip={flip}")
    if room is not None:
        command.append(f"+room={room}")
    if bands:
        command.append(f"+bands={len(bands)}")
    for number, (first, last, band_slip) in enumerate(bands):
        command += [f"+first{number}={first}", f"+last{number}={last}", f"+slip{number}={band_slip}"]
    if moved:
        command.append(f"+moved={len(moved)}")
    for number, (first, last, band_slip) in enumerate(moved):
        command += [f"+moved_first{number}={first}", f"+moved_last{number}={last}",
                    f"+moved_slip{number}={band_slip}"]
    result = subprocess.run(command, capture_output=True, text=True)
    names = ("READS", "PASSED", "NO_EYE", "FOUND", "SLIP", "DELAY", "TRIM")
    lines = [line.split() for line in result.stdout.splitlines()]
    fields = {words[0]: int(words[1]) for words in lines if len(words) == 2 and words[0] in names}
    vref = [[int(code) for code in words[1:]] for words in lines if words[:1] == ["VREF"]]
    if result.returncode != 0 or "DONE" not in result.stdout or len(fields) != len(names) \
            or len(vref) != 1 or len(vref[0]) != 8:
        raise RuntimeError(f"rd_train slip driver failed: {result.stdout}{result.stderr}")
    return dict(fields, VREF=vref[0])


def test_training_finds_every_slip(tmp_path):
    for slip in range(16):
        found = train_at_slip(tmp_path, slip)
        print("slip", slip, found)
        assert found["PASSED"] == 1 and found["FOUND"] == 1 and found["NO_EYE"] == 0
        assert found["SLIP"] == slip and found["DELAY"] == 127
        assert found["VREF"] == [63] * 8 and found["TRIM"] == 0


@pytest.mark.parametrize("bands, slip, delay", [
    # a band cut by code 0 does not fix its slip, and the next band at the next slip is taken
    (((0, 60, 2), (110, 175, 3)), 3, 142),
    (((0, 60, 5), (110, 175, 4)), 4, 142),
    (((0, 50, 2), (100, 160, 3), (210, 255, 4)), 3, 130),
    (((0, 80, 2), (140, 199, 3)), 3, 169),
    # with no band of 34 codes' room the one with the most room is taken, with its own slip,
    # and of two alike the lower
    (((0, 70, 2), (190, 255, 3)), 2, 35),
    (((0, 60, 2), (190, 255, 3)), 2, 30),
    (((0, 60, 7),), 7, 30),
    (((130, 255, 6),), 6, 192),
])
def test_training_centres_between_two_failing_edges(tmp_path, bands, slip, delay):
    found = train_at_slip(tmp_path, 0, bands=bands)
    print(bands, found)
    assert found["PASSED"] == 1 and found["FOUND"] == 1 and found["NO_EYE"] == 0
    assert (found["SLIP"], found["DELAY"], found["TRIM"]) == (slip, delay, 0)


@pytest.mark.parametrize("bands, room, slip, delay", [
    # the lowest band with room is taken, also over a longer one above it
    (((40, 100, 5), (140, 220, 4)), 34, 5, 70),
    (((40, 100, 5), (140, 200, 4)), 34, 5, 70),
    # a band short of room gives way to the next one that has it
    (((20, 80, 5), (120, 180, 4)), 34, 4, 150),
    (((20, 80, 5), (120, 180, 4)), 20, 5, 50),
    # with none that has room, the most room, in either order
    (((10, 60, 5), (200, 240, 4)), 34, 4, 220),
    (((10, 60, 5), (190, 250, 4)), 34, 5, 35),
    (((0, 30, 6), (50, 120, 5), (170, 250, 4)), 60, 5, 85),
    # a band of fragments neither wins on its room nor holds out a band twice as long
    (((100, 103, 5), (150, 220, 4)), 34, 4, 185),
    (((60, 120, 5), (180, 183, 4)), 34, 5, 90),
])
def test_training_takes_the_lowest_band_with_room(tmp_path, bands, room, slip, delay):
    found = train_at_slip(tmp_path, 0, bands=bands, room=room)
    print(bands, "room", room, found)
    assert found["PASSED"] == 1 and found["FOUND"] == 1
    assert (found["SLIP"], found["DELAY"]) == (slip, delay)


def test_training_that_ignores_the_room_takes_the_first_band(tmp_path):
    logic = patched_logic(tmp_path, "rd_train.sv", "&& chosen_room < band_room &&", "&& 1'b0 &&")
    found = train_at_slip(tmp_path, 0, logic=logic, bands=((20, 80, 5), (120, 180, 4)))
    print("room ignored", found)
    assert (found["SLIP"], found["DELAY"]) == (5, 50)


def test_training_that_counts_a_cut_run_at_its_length_fails(tmp_path):
    """Within a band the runs are weighed as pass_run weighs them. A copy that takes the longest
    run, cut or not, centres in the run cut by code 0."""
    bands = ((0, 40, 3), (60, 100, 3))
    assert train_at_slip(tmp_path, 0, bands=bands)["DELAY"] == 80
    logic = patched_logic(tmp_path, "pass_run.sv",
                          "(candidate_score > best_score)\n                          || (candidate_score == best_score && best_cut && !candidate_cut)",
                          "candidate_length > best_length")
    (tmp_path / "copy").mkdir()
    found = train_at_slip(tmp_path / "copy", 0, logic=logic, bands=bands)
    print("cut run at its length", found)
    assert (found["SLIP"], found["DELAY"]) == (3, 20)


@pytest.mark.parametrize("bands, moved, delay, reads", [
    # the band at VREF 64 is bounded, and at the trained VREF it is cut by one end of the range
    # while a longer band is cut by the other end
    (((3, 70, 0),), ((0, 58, 0), (190, 255, 0)), 222, 1134),
    (((185, 252, 0),), ((0, 65, 0), (197, 255, 0)), 32, 1134),
    # a bounded band outside the window is taken over the cut one in it
    (((3, 70, 0),), ((0, 58, 0), (190, 248, 0)), 219, 1140),
    # the longer band at the trained VREF is the one found, and the delay stays in the window
    (((3, 70, 0),), ((0, 66, 0), (197, 255, 0)), 33, 890),
    (((185, 252, 0),), ((0, 57, 0), (189, 255, 0)), 222, 892),
    # a window inside the range is not swept again
    (((100, 160, 0),), ((90, 170, 0),), 130, 738),
])
def test_training_takes_the_longer_cut_band_at_the_trained_vref(tmp_path, bands, moved, delay, reads):
    found = train_at_slip(tmp_path, 0, bands=bands, moved=moved)
    print(bands, moved, found)
    assert found["PASSED"] == 1 and found["SLIP"] == 0 and found["VREF"] == [63] * 8
    assert (found["DELAY"], found["TRIM"], found["READS"]) == (delay, 0, reads)


def test_training_without_the_wide_sweep_keeps_the_shorter_band(tmp_path):
    logic = patched_logic(tmp_path, "rd_train.sv", "(window_at_end && !wide_done)", "(1'b0)")
    found = train_at_slip(tmp_path, 0, logic=logic, bands=((3, 70, 0),), moved=((0, 58, 0), (190, 255, 0)))
    print("no wide sweep", found)
    assert found["PASSED"] == 1 and (found["DELAY"], found["READS"]) == (29, 634)


def test_slip_driver_rejects_a_bad_band(tmp_path):
    for bands in (((60, 0, 2),), ((0, 60, 16),), ((0, 256, 1),)):
        with pytest.raises(RuntimeError):
            train_at_slip(tmp_path, 0, bands=bands)
    for moved in (((60, 0, 2),), ((0, 60, 16),), ((0, 256, 1),)):
        with pytest.raises(RuntimeError):
            train_at_slip(tmp_path, 0, bands=((0, 60, 0),), moved=moved)
    with pytest.raises(RuntimeError):
        train_at_slip(tmp_path, 0, moved=((0, 60, 0),))


def test_training_with_no_matching_slip_flags_no_eye(tmp_path):
    late = train_at_slip(tmp_path, 16)
    broken = train_at_slip(tmp_path, 6, flip=6 + 20)
    print("a word late", late, "one bit wrong in every burst", broken)
    for found in (late, broken):
        assert found["PASSED"] == 0 and found["NO_EYE"] == 1 and found["FOUND"] == 0


def test_training_compares_the_burst_alone(tmp_path):
    after = train_at_slip(tmp_path, 4, flip=4 + 32)
    before = train_at_slip(tmp_path, 4, flip=2)
    print("a one after the burst", after, "a one before it", before)
    assert after["PASSED"] == 1 and after["SLIP"] == 4
    assert before["PASSED"] == 0 and before["FOUND"] == 0


def test_training_that_ignores_the_slip_fails(tmp_path):
    logic = patched_logic(tmp_path, "rd_train.sv", "window[slip_use +: 16]", "window[15:0]")
    assert train_at_slip(tmp_path, 0, logic=logic)["PASSED"] == 1
    found = train_at_slip(tmp_path, 5, logic=logic)
    print("slip ignored", found)
    assert found["PASSED"] == 0


def test_slip_driver_rejects_a_bad_slip(tmp_path):
    with pytest.raises(RuntimeError):
        train_at_slip(tmp_path, 17)


# Duty-cycle trim in read training

def train_trim(tmp_path, odd_ps, slip=0, delay_step=1.83, trim_step=0.75, ratio=77, logic=ROOT / "logic"):
    """rd_train in Icarus against reads whose clk_o eye sits odd_ps less the trim off the clk_e eye."""
    program = tmp_path / "rd_train_trim.vvp"
    if not program.is_file():
        subprocess.run(["iverilog", "-g2012", "-o", str(program), str(logic / "pass_run.sv"),
                        str(logic / "rd_train.sv"), str(ROOT / "logic" / "tb" / "tb_rd_train_trim.sv")],
                       check=True, capture_output=True)
    command = ["vvp", "-n", str(program), f"+even={burst_word(0):08x}", f"+odd={burst_word(1):08x}",
               f"+slip={slip}", f"+odd_ps={odd_ps}", f"+delay_step={delay_step}",
               f"+trim_step={trim_step}", f"+ratio={ratio}"]
    result = subprocess.run(command, capture_output=True, text=True)
    names = ("READS", "CYCLES", "PASSED", "SLIP", "DELAY", "TRIM", "LIMIT")
    fields = dict(line.split() for line in result.stdout.splitlines() if line.split()[:1] in [[n] for n in names])
    if result.returncode != 0 or "DONE" not in result.stdout or len(fields) != len(names):
        raise RuntimeError(f"rd_train trim driver failed: {result.stdout}{result.stderr}")
    return {name: int(value) for name, value in fields.items()}


@pytest.mark.parametrize("odd_ps, slip, trim", [
    (5.0, 0, -7), (-5.0, 0, 7), (5.0, 3, -7), (12.5, 6, -17), (-12.5, 9, 17), (0.0, 0, 0),
])
def test_trim_cancels_the_odd_timing_error(tmp_path, odd_ps, slip, trim):
    found = train_trim(tmp_path, odd_ps, slip)
    print(odd_ps, slip, found)
    assert found["PASSED"] == 1 and found["SLIP"] == slip and found["LIMIT"] == 0
    assert found["TRIM"] == trim
    assert found["CYCLES"] < 25000


def test_trim_scales_with_the_ratio(tmp_path):
    """At ratio 1.0 the trim moves one step a delay step, so a 5 ps error takes 3 of 1.83 ps."""
    found = train_trim(tmp_path, 5.0, trim_step=1.83, ratio=32)
    print(found)
    assert found["TRIM"] == -3


def test_trim_at_the_end_of_its_range_sets_the_flag(tmp_path):
    for odd_ps, end in ((-30.0, 31), (30.0, -31)):
        found = train_trim(tmp_path, odd_ps)
        print(odd_ps, found)
        assert found["PASSED"] == 1 and found["TRIM"] == end and found["LIMIT"] == 1


def test_trim_compares_each_lone_zero_with_its_own_burst(tmp_path):
    """A copy that takes the trim burst's bit at the training burst's lone zero compares one
    sampler with itself, so it finds no odd timing error and leaves the trim at 0."""
    logic = patched_logic(tmp_path, "rd_train.sv", " - (trn_burst ? 1 : 0)", "")
    found = train_trim(tmp_path, 5.0, logic=logic)
    print("trim burst's zero misplaced", found)
    assert found["PASSED"] == 1 and found["TRIM"] == 0


def test_trim_with_the_parity_swapped_fails(tmp_path):
    logic = patched_logic(tmp_path, "rd_train.sv", "(gather_index[0] == slip_odd)", "(gather_index[0] != slip_odd)")
    found = train_trim(tmp_path, 5.0, logic=logic)
    print("parity swapped", found)
    assert found["TRIM"] > 0


def test_trim_driver_rejects_a_bad_slip(tmp_path):
    with pytest.raises(RuntimeError):
        train_trim(tmp_path, 0.0, slip=16)


# Tracking updates of read training

THREE_BANDS = ((0, 55, 5), (95, 165, 4), (202, 255, 3))


def track(tmp_path, bands, updates, odd_ps=5.0, window=4, logic=ROOT / "logic"):
    """rd_train in Icarus trained on bands of (first, last, slip), each lone zero passing 12
    codes below and 3 above the byte, then updated once for each of updates, given as
    (move, added odd timing ps) or (move, added odd timing ps, reads before a restart, move
    after it). Returns the training's line and one line a update, each with its codes."""
    program = tmp_path / "rd_train_track.vvp"
    if not program.is_file():
        subprocess.run(["iverilog", "-g2012", "-o", str(program), str(logic / "pass_run.sv"),
                        str(logic / "rd_train.sv"), str(ROOT / "logic" / "tb" / "tb_rd_train_track.sv")],
                       check=True, capture_output=True)
    command = ["vvp", "-n", str(program), f"+even={burst_word(0):08x}", f"+odd={burst_word(1):08x}",
               f"+bands={len(bands)}", "+below=12", "+above=3", f"+window={window}", "+ratio=77",
               f"+odd_ps={odd_ps}", "+delay_step=1.83", "+trim_step=0.75", f"+updates={len(updates)}"]
    for number, (first, last, slip) in enumerate(bands):
        command += [f"+first{number}={first}", f"+last{number}={last}", f"+slip{number}={slip}"]
    for number, step in enumerate(updates):
        command += [f"+move{number}={step[0]}", f"+odd_extra{number}={step[1]}"]
        if len(step) == 4:
            command += [f"+restart{number}={step[2]}", f"+then{number}={step[3]}"]
    result = subprocess.run(command, capture_output=True, text=True)
    lines = [line.split() for line in result.stdout.splitlines()]
    codes = [dict(zip(("delay", "slip", "trim", "low", "high", "trained"), map(int, words[1:])))
             for words in lines if words[:1] == ["CODES"]]
    ends = [words for words in lines if words[:1] == ["UPDATE"]]
    band = [list(map(int, words[1:])) for words in lines if words[:1] == ["BAND"]]
    if result.returncode != 0 or "DONE" not in result.stdout or len(codes) != len(updates) + 1 \
            or len(ends) != len(updates) or len(band) != 1:
        raise RuntimeError(f"rd_train track driver failed: {result.stdout}{result.stderr}")
    trained = dict(codes[0], spacing=band[0][0], spacing_known=band[0][1], slip_rises=band[0][2],
                   reach=(band[0][3], band[0][4]))
    steps = [dict(code, outcome=words[2], band_step=int(words[3]), reads=int(words[4]), cycles=int(words[5]))
             for code, words in zip(codes[1:], ends)]
    return trained, steps


def test_training_stores_the_edges_and_the_band_spacing(tmp_path):
    trained, _ = track(tmp_path, THREE_BANDS, [])
    print(trained)
    assert (trained["delay"], trained["slip"], trained["trim"], trained["trained"]) == (130, 4, -7, 1)
    assert (trained["low"], trained["high"]) == (94, 166)
    assert (trained["spacing"], trained["spacing_known"], trained["slip_rises"]) == (107, 1, 0)
    assert trained["reach"] == (12, 3)


def test_update_follows_a_moved_run(tmp_path):
    trained, steps = track(tmp_path, THREE_BANDS, [(-3, 0.0), (-1, 0.0)])
    print(trained, steps)
    assert [(step["outcome"], step["band_step"]) for step in steps] == [("DONE", 0)] * 2
    # the stored edges go halfway to the found ones (91/163, then 93/165), rounded towards them
    assert [(step["delay"], step["low"], step["high"]) for step in steps] == [(128, 92, 164), (129, 93, 165)]
    assert all((step["slip"], step["trim"]) == (4, -7) for step in steps)

    # 21 codes around the lower edge and 12 around the upper one, 18 cycles a code
    print("update cycles at E = 4:", steps[0]["cycles"], f"({steps[0]['cycles'] * 2 / 1000:.2f} us)")
    assert steps[0]["reads"] == 33 and steps[0]["cycles"] < 700


@pytest.mark.parametrize("bands", [THREE_BANDS, ((0, 55, 6), (95, 165, 5), (202, 255, 4))])
def test_update_moves_the_trim_by_the_odd_timing(tmp_path, bands):
    """clk_o 3.66 ps later moves the clk_o lone zeros two delay steps down, and with 2.41 trim
    steps a delay step (ratio 77) the trim moves by round(2 x 2.41) = 5 steps against it. At
    an odd slip the even DQ bits' lone zeros are the clk_o ones."""
    trained, steps = track(tmp_path, bands, [(0, 3.66), (0, 3.66)])
    print(trained, steps)
    assert trained["trim"] == -7 and trained["slip"] == bands[1][2]
    assert [(step["outcome"], step["trim"], step["delay"]) for step in steps] == [("DONE", -12, 130)] * 2


@pytest.mark.parametrize("old, new, trim", [
    # one pass read on the two passes' scale moves half as far
    ("15'sd0 : 15'(split_change) <<< 1;", "15'sd0 : 15'(split_change);", -9),
    # the groups not swapped at an odd slip move the wrong way
    ("assign split_change = slip[0] ?", "assign split_change = 1'b0 ?", -2),
])
def test_update_with_a_wrong_odd_timing_scale_or_sign_fails(tmp_path, old, new, trim):
    logic = patched_logic(tmp_path, "rd_train.sv", old, new)
    _, steps = track(tmp_path, ((0, 55, 6), (95, 165, 5), (202, 255, 4)), [(0, 3.66)], logic=logic)
    print(old, "->", new, steps)
    assert steps[0]["trim"] == trim


@pytest.mark.parametrize("slips, stepped_slip", [((4, 3), 3), ((3, 4), 4)])
def test_update_steps_to_the_next_band_near_range_end(tmp_path, slips, stepped_slip):
    """The run drops a code an update. Once its lower edge lies within the window and the
    lone zeros' reach of code 0 (15 < 4 + 12), the update moves to the band 107 codes up, with
    the slip that the first sweep saw there."""
    bands = ((40, 110, slips[0]), (147, 217, slips[1]))
    updates = [(-(number + 1), 0.0) for number in range(24)] + [(-25, 0.0), (-26, 0.0)]
    trained, steps = track(tmp_path, bands, updates, odd_ps=0.0)
    print(trained, steps)
    assert (trained["delay"], trained["low"], trained["high"], trained["spacing"]) == (75, 39, 111, 107)
    assert [step["band_step"] for step in steps] == [0] * 23 + [1, 0, 0]
    assert [step["slip"] for step in steps] == [slips[0]] * 23 + [stepped_slip] * 3
    assert (steps[22]["delay"], steps[22]["low"], steps[22]["high"]) == (52, 16, 88)
    assert (steps[23]["delay"], steps[23]["low"], steps[23]["high"]) == (51 + 107, 15 + 107, 87 + 107)
    assert (steps[25]["delay"], steps[25]["low"], steps[25]["high"]) == (156, 120, 192)
    assert all(step["outcome"] == "DONE" for step in steps)


def test_update_steps_down_near_the_top(tmp_path):
    """A band short of room at code 10 leaves the band at 117 to 182, whose spacing comes from
    the band below. The run rises a code an update until its upper edge lies within the
    window and reach of code 255 (249 + 4 + 3 > 255)."""
    updates = [(number + 1, 0.0) for number in range(68)]
    trained, steps = track(tmp_path, ((10, 75, 5), (117, 182, 4)), updates, odd_ps=0.0)
    print(trained, steps[-2:])
    assert (trained["delay"], trained["low"], trained["high"], trained["spacing"]) == (149, 116, 183, 107)
    assert [step["band_step"] for step in steps] == [0] * 65 + [1, 0, 0]
    assert (steps[65]["slip"], steps[65]["delay"]) == (5, (182 + 249) // 2 - 107)
    assert (steps[65]["low"], steps[65]["high"]) == (182 - 107, 249 - 107)
    assert (steps[-1]["slip"], steps[-1]["delay"], steps[-1]["low"], steps[-1]["high"]) == (5, 110, 77, 144)


@pytest.mark.parametrize("move", [7, -7])
def test_edge_outside_its_window_is_lost_and_changes_nothing(tmp_path, move):
    trained, steps = track(tmp_path, THREE_BANDS, [(move, 3.66)])
    print(trained, steps)
    assert steps[0]["outcome"] == "LOST" and steps[0]["band_step"] == 0
    assert {key: steps[0][key] for key in trained if key in steps[0]} == \
        {key: trained[key] for key in trained if key in steps[0]}


def test_restart_sweeps_the_windows_again(tmp_path):
    """The run lies 20 codes off when the update starts and 2 codes off from the restart after
    10 reads, so only a fresh sweep can find it."""
    _, steps = track(tmp_path, THREE_BANDS, [(20, 0.0, 10, -2)])
    print(steps)
    assert (steps[0]["outcome"], steps[0]["reads"]) == ("DONE", 10 + 33)
    assert (steps[0]["delay"], steps[0]["low"], steps[0]["high"]) == (129, 93, 165)
    _, lost = track(tmp_path, THREE_BANDS, [(20, 0.0)])
    assert lost[0]["outcome"] == "LOST"


# Burst constants in the logic and the model

def test_logic_bursts_match_the_model(tmp_path):
    program = tmp_path / "rd_train_bursts.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "logic" / "pass_run.sv"),
                    str(ROOT / "logic" / "rd_train.sv"), str(ROOT / "logic" / "tb" / "tb_rd_train_bursts.sv")],
                   check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    lines = [line.split() for line in result.stdout.splitlines()]
    words = {(int(burst), int(parity)): int(value, 16) for kind, burst, parity, value in
             (line for line in lines if line[:1] == ["BURST"])}
    zeros = {int(parity): int(value) for kind, burst, parity, value in (line for line in lines if line[:1] == ["ZERO"])}
    assert "DONE" in result.stdout and len(words) == 4 and len(zeros) == 2
    for bit in range(8):
        for burst in (0, 1):
            word = sum(value << k for k, value in enumerate(link.training_burst(bit, burst)))
            assert word == words[burst, bit % 2], f"bit {bit} burst {burst}: {word:08x} against {words[burst, bit % 2]:08x}"
        assert zeros[bit % 2] == link.lone_zero(bit, 0)


# Reference checks of the cocotb cases

def test_delayed_nibbles_known_answer():
    assert cases.delayed([0x1, 0x8], 1) == [0x2, 0x0, 0x1]
    assert cases.delayed([0x1, 0x8], 4) == [0x0, 0x1, 0x8]
    assert cases.delayed([0x5, 0xA], 0) == [0x5, 0xA]


def test_runs_known_answer():
    assert cases.runs([0, 1, 1, 0, 1, 1, 1]) == [(1, 2), (4, 3)]
    assert cases.runs([1, 1, 0]) == [(0, 2)]
    assert cases.runs([0, 0]) == []


def test_check_centred_takes_the_longest_run_in_either_order():
    short_first = [0, 1, 1, 1, 0, 0, 1, 1, 1, 1, 1, 1, 1, 0]
    assert cases.check_centred(short_first, 10, "delay") == (6, 7)
    with pytest.raises(AssertionError, match="longest"):
        cases.check_centred(short_first, 2, "delay")
    long_first = short_first[::-1]
    assert cases.check_centred(long_first, 4, "delay") == (1, 7)
    with pytest.raises(AssertionError, match="longest"):
        cases.check_centred(long_first, 11, "delay")


def test_check_centred_takes_a_bounded_run_over_a_longer_cut_one():
    cut_first = [1] * 10 + [0] * 3 + [1] * 6 + [0] * 3
    assert cases.check_centred(cut_first, 15, "delay") == (13, 6)
    with pytest.raises(AssertionError, match="cut by an end"):
        cases.check_centred(cut_first, 5, "delay")
    cut_last = cut_first[::-1]
    assert cases.check_centred(cut_last, 5, "delay") == (3, 6)
    with pytest.raises(AssertionError, match="cut by an end"):
        cases.check_centred(cut_last, 16, "delay")


def test_check_centred_keeps_a_cut_run_over_a_short_bounded_one():
    passes = [1] * 20 + [0] + [1] + [0] * 5
    assert cases.check_centred(passes, 10, "delay") == (0, 20)
    with pytest.raises(AssertionError, match="longest is 20"):
        cases.check_centred(passes, 21, "delay")
    alone = [0] * 5 + [1] * 20
    assert cases.check_centred(alone, 14, "delay") == (5, 20)


def test_check_centred_rejects_an_edge_code_and_a_closed_eye():
    passes = [0] * 5 + [1] * 40 + [0] * 5
    cases.check_centred(passes, 24, "delay")
    with pytest.raises(AssertionError, match="middle"):
        cases.check_centred(passes, 10, "delay")
    with pytest.raises(AssertionError, match="fails"):
        cases.check_centred(passes, 2, "delay")
    with pytest.raises(AssertionError, match="no code"):
        cases.check_centred([0] * 10, 4, "delay")


def bands_of(spec, length=256):
    """Passes and slips over the codes from (first, last, slip) runs, failing elsewhere."""
    passes, slips = [False] * length, [None] * length
    for first, last, slip in spec:
        for code in range(first, last + 1):
            passes[code], slips[code] = True, slip
    return passes, slips


@pytest.mark.parametrize("spec, room, taken", [
    # the lowest band with room, also over a longer one
    (((40, 100, 5), (140, 220, 4)), 34, ((40, 61), 5)),
    # a band short of room gives way to the next with room, or is taken at a smaller room
    (((20, 80, 5), (120, 180, 4)), 34, ((120, 61), 4)),
    (((20, 80, 5), (120, 180, 4)), 20, ((20, 61), 5)),
    # none with room: the most room, in either order, and the lower of two alike
    (((10, 60, 5), (200, 240, 4)), 34, ((200, 41), 4)),
    (((10, 60, 5), (190, 250, 4)), 34, ((10, 51), 5)),
    (((0, 60, 2), (190, 255, 3)), 34, ((0, 61), 2)),
    # a band's runs are weighed as pass_run weighs them, a fragment band gives way
    (((0, 40, 3), (60, 100, 3), (150, 200, 2)), 34, ((60, 41), 3)),
    (((100, 103, 5), (150, 220, 4)), 34, ((150, 71), 4)),
    (((60, 120, 5), (180, 183, 4)), 34, ((60, 61), 5)),
])
def test_chosen_band_known_answers(spec, room, taken):
    passes, slips = bands_of(spec)
    assert cases.chosen_band(passes, slips, room) == taken


def test_check_centred_judges_the_delay_in_the_band_taken():
    passes, slips = bands_of(((0, 60, 2), (100, 170, 1), (210, 255, 0)))
    assert cases.check_centred(passes, 135, "delay", slips, [1]) == (100, 71)
    with pytest.raises(AssertionError, match="not in a band"):
        cases.check_centred(passes, 30, "delay", slips, [1])
    with pytest.raises(AssertionError, match="not in a band"):
        cases.check_centred(passes, 30, "delay", slips, [])
    with pytest.raises(AssertionError, match="middle"):
        cases.check_centred(passes, 110, "delay", slips, [1])
    with pytest.raises(AssertionError, match="not in a band"):
        cases.check_centred(passes, 85, "delay", slips, [1, 2])
    assert cases.check_centred(passes, 30, "delay", slips, [1, 2]) == (0, 61)


def test_zq_references_follow_the_comparator_sense():
    model = link.synthetic("tt")
    answers = model.answers(3)
    pd_code = cases.last_weak_pd(model, answers)
    level = model.zq_ref_v + answers.cmp_offset_v
    print("last weak pd code", pd_code)
    assert model.pd_node_v[pd_code] > level > model.pd_node_v[pd_code + 1]
    pu_code = cases.last_weak_pu(model, answers, pd_code)
    row = model.pu_node_table[pd_code]
    assert row[pu_code] < level < row[pu_code + 1]


# Verdicts

def outcome(name, passed, ran=True):
    return logicbench.Outcome(name, passed, ran, "" if passed else "broke")


def test_tally_counts_failures_and_listed_misses():
    outcomes = [outcome("a", True), outcome("b", False), outcome("c", False), outcome("d", True),
                outcome("e", False, ran=False)]
    failures, lines = logicbench.tally(outcomes, {"c": "known", "d": "known"})
    print("\n".join(lines))
    assert failures == 3
    assert "miss, listed: known" in lines[2]
    assert "listed as a miss" in lines[3]


def test_failure_text_reads_cocotb_results(tmp_path):
    passed = tmp_path / "pass.xml"
    passed.write_text('<testsuites><testsuite><testcase name="run_case"/></testsuite></testsuites>')
    assert logicbench._failure_text(passed) is None
    failed = tmp_path / "fail.xml"
    failed.write_text('<testsuites><testsuite><testcase name="run_case">'
                      '<failure message="AssertionError: pd_code 3 against 57"/></testcase>'
                      '</testsuite></testsuites>')
    assert logicbench._failure_text(failed) == "AssertionError: pd_code 3 against 57"
    empty = tmp_path / "empty.xml"
    empty.write_text("<testsuites></testsuites>")
    with pytest.raises(logicbench.LogicBenchError):
        logicbench._failure_text(empty)


# Bring-up for the blocks bench

def test_bringup_on_a_model_file(tmp_path):
    path = link.synthetic("tt").to_json(tmp_path / "model_tt.json")
    result = logicbench.bringup(path, tmp_path / "run", seed=1)
    print(result)
    assert not any(result.flags.values())
    assert 40 <= result.pu_code <= 56 and 49 <= result.pd_code <= 65
    assert result.training_us == pytest.approx(result.cycles * 2 / 1000)
    assert 1 < result.training_us < 100
    assert abs(result.dcc_code) <= 3


@pytest.mark.parametrize("part", [3.0, -3.0])
def test_bringup_of_a_judged_part_trims_against_its_error(tmp_path, part):
    link_model = link.synthetic("ss")
    path = link_model.to_json(tmp_path / "model_ss.json")
    result = logicbench.bringup(path, tmp_path / "run", seed=1, part_sigma=part)
    ideal = link_model.ideal_trim(result.delay_code, part)
    print(result, "ideal", ideal)
    assert not any(result.flags.values())
    assert -part * result.dcc_code > 10
    assert result.dcc_code == pytest.approx(ideal, abs=3)


def test_bringup_of_a_part_reports_the_trim_limit(tmp_path):
    """A part beyond the trim's range comes up with trim_limit raised and the trim at its end."""
    link_model = link.synthetic("ss")
    data = json.loads(link_model.to_json(tmp_path / "model_ss.json").read_text())
    data["strobe"]["part_odd_ps"] = [[value - 30.0 for value in draw] for draw in data["strobe"]["part_odd_ps"]]
    (tmp_path / "model_ss.json").write_text(json.dumps(data))
    result = logicbench.bringup(tmp_path / "model_ss.json", tmp_path / "run", seed=1, part_sigma=-3.0)
    print(result)
    assert result.flags["trim_limit"] and result.dcc_code == 31
    assert [name for name, value in result.flags.items() if value] == ["trim_limit"]


def test_bringup_reports_the_checks_that_its_codes_miss(tmp_path):
    """On the committed tt model file the +3 sigma part's byte passes at VREF code 64 in a run
    cut by code 0, one from about 98 to 173 and one cut by code 255, each at its own slip. The
    first sweep takes the middle one, the lowest with room, so both forms return the same
    codes with no miss."""
    path = logicbench.DATA / "model_tt.json"
    result = logicbench.bringup(path, tmp_path / "reported", seed=1, part_sigma=3.0, report_checks=True)
    print(result)
    assert result.check_failures == [] and result.delay_code == 123 and result.slip == 1
    assert not any(result.flags.values())
    plain = logicbench.bringup(path, tmp_path / "plain", seed=1, part_sigma=3.0)
    assert (plain.delay_code, plain.dcc_code) == (result.delay_code, result.dcc_code)

    # a file that meets every check reports none
    clean = logicbench.bringup(link.synthetic("tt").to_json(tmp_path / "model_syn.json"), tmp_path / "clean",
                               seed=1, report_checks=True)
    assert clean.check_failures == []


def test_bringup_reports_a_vref_code_off_the_middle_of_its_run(tmp_path):
    """A known failing input: the committed tt model file's read pulses taken through 16 dB
    at 4 GHz, where the -3 sigma part's bit 1 trains VREF code 48 in a run of codes 25 to 60.
    The reporting form returns the codes with that miss, and the plain form fails on it."""
    path = tmp_path / "model_tt_16db.json"
    path.write_text(json.dumps(training.at_loss(logicbench.DATA / "model_tt.json", 16.0)))
    result = logicbench.bringup(path, tmp_path / "reported", seed=1, part_sigma=-3.0, report_checks=True)
    print(result)
    assert result.check_failures == ["VREF of bit 1: code 48 is +5.5 from the middle of its run 25..60"]
    assert result.vref_codes[1] == 48
    with pytest.raises(logicbench.LogicBenchError, match="VREF of bit 1"):
        logicbench.bringup(path, tmp_path / "plain", seed=1, part_sigma=-3.0)


def test_bringup_on_a_nominal_only_model_file(tmp_path):
    """No sampler or strobe draws and no comparator offset, as the lane bench builds it."""
    data = json.loads(link.synthetic("tt").to_json(tmp_path / "model_tt.json").read_text())
    data["strobe"].update(part_codes=[], part_odd_ps=[])
    data["sampler"].update(offset_e_mv=[], offset_o_mv=[], offset_diff_3sigma_mv=0.0)
    data["zq"]["cmp_offset_mv_3sigma"] = 0.0
    (tmp_path / "model_tt.json").write_text(json.dumps(data))
    result = logicbench.bringup(tmp_path / "model_tt.json", tmp_path / "run", seed=1)
    print(result)
    assert not any(result.flags.values()) and abs(result.dcc_code) <= 3


def test_bringup_of_a_part_needs_strobe_draws(tmp_path):
    data = json.loads(link.synthetic("tt").to_json(tmp_path / "model_tt.json").read_text())
    data["strobe"].update(part_codes=[], part_odd_ps=[])
    (tmp_path / "model_tt.json").write_text(json.dumps(data))
    with pytest.raises(logicbench.LogicBenchError, match="no strobe draws"):
        logicbench.bringup(tmp_path / "model_tt.json", tmp_path / "run", seed=1, part_sigma=3.0)


@pytest.mark.parametrize("name", logicbench.TRIM_FIELDS)
def test_model_file_without_trim_tables_fails(tmp_path, name):
    data = json.loads(link.synthetic("tt").to_json(tmp_path / "model_tt.json").read_text())
    del data["strobe"][name]
    (tmp_path / "model_tt.json").write_text(json.dumps(data))
    with pytest.raises(logicbench.LogicBenchError, match=name):
        logicbench.model_file("tt", tmp_path)
    with pytest.raises(logicbench.LogicBenchError, match=name):
        logicbench.bringup(tmp_path / "model_tt.json", tmp_path / "run", seed=1)


def test_model_file_in_the_old_format_fails_plainly(tmp_path):
    data = json.loads(link.synthetic("tt").to_json(tmp_path / "model_tt.json").read_text())
    strobe = data["strobe"]
    strobe["dcc_shift_ps"] = strobe.pop("dcc_odd_ps")
    strobe["duty_dev_ps"] = -8.1
    for name in ("dcc_even_ps", "part_codes", "part_odd_ps"):
        del strobe[name]
    (tmp_path / "model_tt.json").write_text(json.dumps(data))
    with pytest.raises(logicbench.LogicBenchError, match="old format .duty_dev_ps, dcc_shift_ps.; make model-data"):
        logicbench.model_file("tt", tmp_path)


def test_bringup_without_a_model_file_raises(tmp_path):
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.bringup(tmp_path / "nokit.json", tmp_path / "run", seed=1)


# The planted fault, in a copy of the project

def run_copy(tmp_path, patch):
    copy = tmp_path / "copy"
    for name in ("logic", "dqslice"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "tests" / "cocotb", copy / "tests" / "cocotb",
                    ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, check=True)
    result = subprocess.run([sys.executable, "-m", "dqslice.logicbench", "--case", "zq_noise",
                             "--folder", str(copy / "build")], cwd=copy, capture_output=True, text=True)
    print(result.stdout[-1500:], result.stderr[-1500:])
    failures = [int(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("failures = ")]
    assert len(failures) == 1
    return failures[0], result.stdout


def test_fault_makes_the_logic_bench_fail(tmp_path):
    failures, text = run_copy(tmp_path, patch=True)
    assert failures > 0
    assert "zq_confirm_miss" in text


def test_same_copy_without_the_fault_passes(tmp_path):
    failures, _ = run_copy(tmp_path, patch=False)
    assert failures == 0


def test_model_file_of_each_corner_is_committed():
    for corner in ("tt", "ss", "ff"):
        path = logicbench.model_file(corner)
        data = json.loads(Path(path).read_text())
        print(corner, path, data["generated_by"])
        assert data["generated_by"] == f"python3 -m dqslice.blocks --corner {corner} --model-only"
        header = lane.header_params(spice.header_text(corner))
        for key in ("temp", "vdd", "vddq", "res_scale", "cap_scale"):
            assert data["corner_params"][key] == pytest.approx(header[key])


def test_missing_model_file_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(logicbench, "DATA", tmp_path)
    with pytest.raises(logicbench.LogicBenchError, match="make model-data"):
        logicbench.model_file("tt")


# ZQ pauses and reruns on the cocotb bench

def test_late_pauses_fail_with_the_zq_timer_held(tmp_path):
    copy = tmp_path / "copy"
    for name in ("logic", "dqslice"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "tests" / "cocotb", copy / "tests" / "cocotb",
                    ignore=shutil.ignore_patterns("__pycache__"))
    source = copy / "logic" / "bringup.sv"
    old = "                    end else if (zq_paused) begin\n                        timer <= 32'd0;\n"
    text = source.read_text()
    assert text.count(old) == 1
    source.write_text(text.replace(old, "                    end else if (zq_paused) begin\n"
                                        "                        timer <= timer;\n"))
    result = subprocess.run([sys.executable, "-m", "dqslice.logicbench", "--case", "zq_stop_late",
                             "--folder", str(copy / "build")], cwd=copy, capture_output=True, text=True)
    print(result.stdout[-1500:], result.stderr[-1500:])
    assert "failures = 1" in result.stdout.splitlines()
    assert "zq_stop_late   FAIL" in result.stdout and "zq_timeout" in result.stdout


def test_zq_cases_are_listed():
    cases_by_name = {case.name: case for case in logicbench.CASES}
    late = cases_by_name["zq_stop_late"]
    print(late)
    assert late.kind in cases.CASES and late.corner == "tt"
    assert late.settings["calibration_cycles"] == 18 * 24
    for name, fault in (("zq_rerun_rzq", "missing_rzq"), ("zq_rerun_pause", "long_pause")):
        assert cases_by_name[name].kind == "zq_rerun" and cases_by_name[name].settings["fault"] == fault
    assert not {"zq_stop_late", "zq_rerun_rzq", "zq_rerun_pause"} & set(logicbench.EXPECTED_MISSES)


# Equaliser boost register and enable

def ctle_samples(gates, enables, length=40, writes=()):
    """(rd_en, odt_en, ctle_en, oe) a cycle, each window given as (first, last) cycles."""
    def level(windows, cycle):
        return int(any(first <= cycle <= last for first, last in windows))
    return [(level(gates, cycle), level(enables, cycle), level(enables, cycle), level(writes, cycle))
            for cycle in range(length)]


def test_ctle_enable_check_known_answer():
    samples = ctle_samples([(6, 16)], [(5, 17)])
    assert cases.check_ctle_enable(samples, 1) == [(5, 13, 6, 11)]
    two = ctle_samples([(6, 16), (26, 36)], [(5, 17), (25, 37)], writes=[(19, 23)])
    assert cases.check_ctle_enable(two, 2) == [(5, 13, 6, 11), (25, 13, 26, 11)]


@pytest.mark.parametrize("enables, message", [
    ([(6, 17)], "not before rd_en"),        # rises with rd_en
    ([(7, 17)], "not before rd_en"),        # rises after it
    ([(5, 16)], "not after rd_en"),         # falls with rd_en
    ([(5, 15)], "not after rd_en"),         # falls before it
    ([], "0 ctle_en windows"),
])
def test_ctle_enable_check_catches_a_wrong_edge(enables, message):
    with pytest.raises(AssertionError, match=message):
        cases.check_ctle_enable(ctle_samples([(6, 16)], enables), 1)


def test_ctle_enable_check_catches_a_split_from_odt_and_a_write():
    apart = [(gate, odt, 1 if cycle == 20 else enable, oe)
             for cycle, (gate, odt, enable, oe) in enumerate(ctle_samples([(6, 16)], [(5, 17)]))]
    with pytest.raises(AssertionError, match="2 ctle_en windows"):
        cases.check_ctle_enable(apart, 1)
    shifted = [(gate, odt, enable, oe) for (gate, odt, _, oe), (_, _, enable, _) in
               zip(ctle_samples([(6, 16)], [(5, 17)]), ctle_samples([(6, 16)], [(4, 18)]))]
    with pytest.raises(AssertionError, match="differs from odt_en at cycles .4, 18."):
        cases.check_ctle_enable(shifted, 1)
    with pytest.raises(AssertionError, match="during a write at cycles .17."):
        cases.check_ctle_enable(ctle_samples([(6, 16)], [(5, 17)], writes=[(17, 20)]), 1)


def test_ctle_enable_check_rejects_garbled_samples():
    samples = ctle_samples([(6, 16)], [(5, 17)])
    with pytest.raises(AssertionError, match="1 rd_en and 1 ctle_en windows"):
        cases.check_ctle_enable(samples, 2)
    with pytest.raises(AssertionError, match="still open"):
        cases.check_ctle_enable(samples[:12], 1)
    for bad in ((0, 0, 2, 0), (0, 0, 0), (0, "x", 0, 0)):
        with pytest.raises(ValueError):
            cases.check_ctle_enable(samples[:3] + [bad] + samples[3:], 1)


REGISTERS = logicbench.Case("registers", "registers", "tt")
LOOPBACK = logicbench.Case("loopback", "loopback", "tt", settings={"bursts": 2})


def run_on_logic(folder, logic, monkeypatch, *chosen):
    """cocotb cases on one build of a logic folder, with the committed tt model."""
    monkeypatch.setattr(logicbench, "LOGIC", Path(logic))
    runner = logicbench.build(folder)
    outcomes = {case.name: logicbench.run_case(runner, case, folder) for case in chosen}
    for outcome in outcomes.values():
        print(outcome.name, outcome.passed, outcome.message, (outcome.result or {}).get("note"))
    return outcomes


def test_boost_register_and_enable_on_the_logic(tmp_path, monkeypatch):
    outcomes = run_on_logic(tmp_path, ROOT / "logic", monkeypatch, REGISTERS, LOOPBACK)
    assert all(outcome.passed for outcome in outcomes.values())
    assert "BOOST reset 2, written [3, 0, 2, 1]" in outcomes["registers"].result["note"]


@pytest.mark.parametrize("name, old, new, message", [
    ("apb_regs.sv", "BOOST_DEFAULT   = 2'd2", "BOOST_DEFAULT   = 2'd1", "after reset reads 0x1"),
    ("apb_regs.sv", "            BOOST:           ctle_boost            <= pwdata[1:0];\n", "",
     "after a write of 3 reads 0x2"),
    ("apb_regs.sv", "            BOOST:           prdata = {30'd0, ctle_boost};",
     "            BOOST:           prdata = {28'd0, ctle_boost, ctle_boost};", "after reset reads 0xa"),
    ("apb_regs.sv", "        known = (paddr <= BOOST || (paddr >= TRACK && paddr <= WINDOW)) && aligned;",
     "        known = (paddr <= TRIM || (paddr >= TRACK && paddr <= WINDOW)) && aligned;", "pslverr 1"),
    ("apb_regs.sv", "            train_command <= write && paddr == CONTROL && pwdata[1];\n",
     "            train_command <= write && paddr == CONTROL && pwdata[1];\n"
     "            if (write && paddr == CONTROL && pwdata[1]) ctle_boost <= BOOST_DEFAULT;\n",
     "after a retraining reads 0x2"),
])
def test_boost_register_case_catches_a_broken_register(tmp_path, monkeypatch, name, old, new, message):
    logic = patched_logic(tmp_path, name, old, new)
    outcome = run_on_logic(tmp_path / "run", logic, monkeypatch, REGISTERS)["registers"]
    assert outcome.ran and not outcome.passed
    assert message in outcome.message


def test_loopback_catches_an_enable_that_follows_rd_en(tmp_path, monkeypatch):
    logic = patched_logic(tmp_path, "dq_ctrl_top.sv", "    assign ctle_en = odt_en;", "    assign ctle_en = rd_en;")
    outcome = run_on_logic(tmp_path / "run", logic, monkeypatch, LOOPBACK)["loopback"]
    assert outcome.ran and not outcome.passed
    assert "not before rd_en" in outcome.message


# Drift crossings

def test_crossing_temps_of_the_model_files():
    """ss cools from its own 105 C, ff heats from -10 C, and tt heats to 105 C before it cools to
    -10 C, 1 C a step."""
    expected = {"tt": [25.0 + k for k in range(81)] + [104.0 - k for k in range(115)],
                "ss": [105.0 - k for k in range(116)],
                "ff": [-10.0 + k for k in range(116)]}
    for corner, temps in expected.items():
        found = logicbench.crossing_temps(logicbench.DATA / f"model_{corner}.json")
        print(corner, found[:3], "...", found[-3:], len(found))
        assert found == temps


def test_crossing_path_goes_hot_first_in_either_order_of_the_table(tmp_path):
    data = json.loads((logicbench.DATA / "model_tt.json").read_text())
    path = tmp_path / "model_tt.json"
    path.write_text(json.dumps(data))
    coarse = [25.0, 65.0, 105.0, 66.666667, 28.333333, -10.0]
    assert logicbench.crossing_temps(path, step_c=40.0) == coarse
    conditions = data["drift"]["conditions"]
    conditions[1], conditions[2] = conditions[2], conditions[1]
    path.write_text(json.dumps(data))
    assert logicbench.crossing_temps(path, step_c=40.0) == coarse


def test_crossing_temps_need_a_drift_table(tmp_path):
    data = json.loads((logicbench.DATA / "model_tt.json").read_text())
    del data["drift"]
    path = tmp_path / "model_tt.json"
    path.write_text(json.dumps(data))
    with pytest.raises(logicbench.LogicBenchError, match="no drift table"):
        logicbench.crossing_temps(path)
    with pytest.raises(logicbench.LogicBenchError, match="no drift table"):
        logicbench.crossing_path(None)
    data["drift"] = {"codes": [0, 255], "conditions": []}
    path.write_text(json.dumps(data))
    with pytest.raises(logicbench.LogicBenchError, match="conditions"):
        logicbench.crossing_temps(path)
    path.write_text("{")
    with pytest.raises(logicbench.LogicBenchError, match="not a model file"):
        logicbench.crossing_temps(path)


def test_path_turns_known_answer():
    assert cases.turns([25, 26, 27, 26, 25]) == [2, 4]
    assert cases.turns([105, 104, 103]) == [2]
    assert cases.turns([25, 26]) == [1]


def crossing_record(steps=2):
    step = {"temp_c": 26.0, "vdd": 0.7, "delay_code": 133, "trim_code": 4, "slip": 3, "vref_codes": [58] * 8,
            "update_cycles": 828, "end": "done", "band_step": False, "track_lost": False,
            "flags": {"no_eye": False, "track_lost": False}}
    return {"pu_code": 48, "pd_code": 57, "vref_codes": [58] * 8, "delay_code": 134, "cycles": 20655,
            "flags": {"no_eye": False}, "slip": 3, "trim_code": 3, "bringup_check_failures": [],
            "steps": [dict(step, temp_c=25.0 + k) for k in range(1, steps + 1)], "check_failures": [],
            "note": "2 updates"}


def test_crossing_result_known_answer():
    found = logicbench.crossing_result(crossing_record(), steps_expected=2)
    print(found)
    assert found.trained.delay_code == 134 and found.trained.training_us == pytest.approx(41.31)
    assert [step.temp_c for step in found.steps] == [26.0, 27.0]
    assert found.steps[0] == logicbench.CrossingStep(26.0, 0.7, 133, 4, 3, [58] * 8, 828, False, False,
                                                     {"no_eye": False, "track_lost": False}, "done")
    assert found.check_failures == [] and found.note == "2 updates"


@pytest.mark.parametrize("garble", [
    lambda record: record.pop("steps"),
    lambda record: record.pop("delay_code"),
    lambda record: record["steps"][0].pop("update_cycles"),
    lambda record: record["steps"][0].update(delay_code="133"),
    lambda record: record["steps"][0].update(delay_code=256),
    lambda record: record["steps"][1].update(band_step=1),
    lambda record: record["steps"][1].update(vref_codes=[58] * 7),
    lambda record: record["steps"][1].update(end="maybe"),
    lambda record: record["steps"][1].update(flags=[]),
    lambda record: record.update(steps="none"),
    lambda record: record.update(vref_codes=None),
])
def test_crossing_result_rejects_a_garbled_record(garble):
    record = crossing_record()
    garble(record)
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.crossing_result(record, steps_expected=2)


def test_crossing_result_rejects_missing_steps_unless_a_failure_says_why():
    for record in (None, "crossing", crossing_record(steps=1)):
        with pytest.raises(logicbench.LogicBenchError):
            logicbench.crossing_result(record, steps_expected=2)
    record = crossing_record(steps=1)
    record["check_failures"] = ["no update came at 27 C"]
    assert len(logicbench.crossing_result(record, steps_expected=2).steps) == 1


def test_crossing_on_the_tt_model_file(tmp_path):
    """Five updates at 1 C a step from 25 C, each within the 5 us row, with the codes centred
    on the moved model at 30 C."""
    temps = [25.0 + k for k in range(6)]
    found = logicbench.crossing(logicbench.DATA / "model_tt.json", tmp_path, seed=1, temps=temps)
    print(found.note)
    for step in found.steps:
        print(step)
    assert found.check_failures == []
    assert [step.temp_c for step in found.steps] == temps[1:]
    assert all(step.end == "done" and not step.track_lost and step.update_cycles <= 2500 for step in found.steps)
    assert all(step.slip == found.trained.slip and step.vdd == pytest.approx(0.7) for step in found.steps)
    assert abs(found.steps[-1].delay_code - found.trained.delay_code) <= 4


def test_crossing_catches_an_update_that_keeps_the_delay(tmp_path, monkeypatch):
    """A copy of rd_train whose update stores the new edges but leaves the delay where it was
    follows 40 C at tt with no lost track, and the codes end off the middle of the moved run."""
    logic = patched_logic(tmp_path, "rd_train.sv", "trained_delay <= kept_sum[8:1] + step_move;",
                          "trained_delay <= trained_delay;")
    case = logicbench.Case("crossing", "crossing", "tt",
                           settings={"temps": [25.0 + k for k in range(41)], "read_slip": 2})
    outcome = run_on_logic(tmp_path / "run", logic, monkeypatch, case)["crossing"]
    assert outcome.ran and not outcome.passed
    print(outcome.message)
    assert "at 65 C: delay: code 134" in outcome.message


def test_drift_cases_are_listed():
    cases_by_name = {case.name: case for case in logicbench.CASES}
    kinds = {"crossing_tt": "crossing", "crossing_ss": "crossing", "crossing_ff": "crossing",
             "crossing_ss_part": "crossing", "crossing_ff_part": "crossing", "crossing_timer": "crossing", "at_once_ss": "jump",
             "vdd_step_tt": "vdd_step", "update_in_read": "update_in_read",
             "update_in_zq_pause": "update_in_zq_pause", "update_in_training": "update_in_training",
             "reset_in_update": "reset_in_update", "past_window": "jump"}
    for name, kind in kinds.items():
        case = cases_by_name[name]
        assert case.kind == kind and case.kind in cases.CASES
        assert case.settings["read_slip"] >= 1
    assert cases_by_name["crossing_timer"].settings["drive"] == "timer"
    assert cases_by_name["at_once_ss"].corner == "ss" and cases_by_name["at_once_ss"].settings["temp_c"] == -10.0
    assert cases_by_name["past_window"].settings["temp_c"] - 25.0 == 20.0
