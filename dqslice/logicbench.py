"""Logic bench: the control logic in cocotb and Icarus around the link model"""

import argparse
import copy
import json
import math
import os
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

from dqslice import model as link

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"
CASES_DIR = ROOT / "tests" / "cocotb"
DATA = ROOT / "dqslice" / "data"
# cases run side by side; each is one Icarus process
JOBS = 4
CORNERS = ("tt", "ss", "ff")
TOP = "dq_ctrl_top"
SOURCES = ["prbs7_gen.sv", "prbs7_chk.sv", "tx_gearbox.sv", "rx_gearbox.sv", "pass_run.sv",
           "zq_loop.sv", "rd_train.sv", "bringup.sv", "apb_regs.sv", "rd_gate.sv", "rd_fifo.sv",
           "track_ctrl.sv", "dq_ctrl_top.sv"]
RESET_BENCH = "tb/tb_top_reset.sv"
WORD_CLOCK_NS = 2.0
TRIM_FIELDS = ("duty_code", "dcc_even_ps", "dcc_odd_ps", "part_codes", "part_odd_ps")
OLD_TRIM_FIELDS = ("duty_dev_ps", "dcc_shift_ps")
# one timer interval at the datasheet's slew of 10 C/s and 100 ms
CROSSING_STEP_C = 1.0
# slip of the band at code 255; a strobe that slows reads the band above at one slip less
CROSSING_READ_SLIP = 2


class LogicBenchError(RuntimeError):
    pass


def model_file(corner, data=None):
    """The corner's model file, made from the transistors by make model-data."""
    path = Path(data or DATA).resolve() / f"model_{corner}.json"
    if not path.is_file():
        raise LogicBenchError(f"no model file {path}; make model-data writes it")
    check_trim_tables(path)
    return str(path)


def check_trim_tables(path):
    """A model file from before the trim shifts and the strobe part tables cannot answer
    training reads."""
    try:
        strobe = json.loads(Path(path).read_text()).get("strobe", {})
    except (json.JSONDecodeError, AttributeError) as error:
        raise LogicBenchError(f"{path} is not a model file: {error}") from None
    old = [name for name in OLD_TRIM_FIELDS if name in strobe]
    if old:
        raise LogicBenchError(f"{path} is in the old format ({', '.join(old)}); make model-data "
                              f"writes it with {', '.join(TRIM_FIELDS)}")
    missing = [name for name in TRIM_FIELDS if name not in strobe]
    if missing:
        raise LogicBenchError(f"{path} has no {', '.join(missing)}; make model-data writes them")
    return strobe


@dataclass
class Case:
    name: str
    kind: str
    corner: str = "tt"
    seed: int = 1
    settings: dict = field(default_factory=dict)


CASES = [
    Case("normal_tt", "normal", "tt"),
    Case("normal_ss", "normal", "ss"),
    Case("normal_ff", "normal", "ff"),
    Case("missing_rzq", "missing_rzq", "tt"),
    Case("zq_stop", "zq_stop", "tt"),
    Case("zq_stop_long", "zq_stop_long", "tt"),
    Case("zq_stop_late", "zq_stop_late", "tt",
         settings={"pauses": 6, "pause_cycles": 50, "pu_decisions": 40, "calibration_cycles": 432}),
    Case("zq_rerun_rzq", "zq_rerun", "tt", settings={"fault": "missing_rzq"}),
    Case("zq_rerun_pause", "zq_rerun", "ss", settings={"fault": "long_pause"}),
    Case("vref_offset", "vref_offset", "tt", settings={"vref_offset_mv": 45.0}),
    Case("no_eye", "no_eye", "tt", settings={"vref_offset_mv": 200.0}),
    Case("phases_tt", "phases", "tt", settings={"phases": 8}),
    Case("phases_ss", "phases", "ss", settings={"phases": 8}),
    Case("phases_ff", "phases", "ff", settings={"phases": 8}),
    Case("early_eye_tt", "early_eye", "tt", settings={"eye_offset_ps": -40.0}),
    Case("zq_noise", "zq_noise", "ss", settings={"repeats": 10}),
    Case("between_bursts", "between_bursts", "tt", settings={"pd_shift_mv": 5.0, "cycles": 1500}),
    Case("loopback", "loopback", "tt", settings={"bursts": 2}),
    Case("registers", "registers", "tt"),
    Case("slip_tt", "slip", "tt", settings={"read_slip": 3}),
    Case("slip_ss", "slip", "ss", settings={"read_slip": 9}),
    Case("slip_ff", "slip", "ff", settings={"read_slip": 14}),
    # duty cases: the nominal part, then the strobe parts 3 sigma above and below the mean of
    # the model's mismatch draws, which the margin rows judge, each trained from trim 0
    Case("duty_tt", "duty", "tt", settings={"parts": [0.0, 3.0, -3.0]}),
    Case("duty_ss", "duty", "ss", settings={"parts": [0.0, 3.0, -3.0]}),
    Case("duty_ff", "duty", "ff", settings={"parts": [0.0, 3.0, -3.0]}),
    # drift after training: the read slip leaves room for a band one UI above the one at code 255
    Case("crossing_tt", "crossing", "tt", settings={"read_slip": CROSSING_READ_SLIP}),
    Case("crossing_ss", "crossing", "ss", settings={"read_slip": CROSSING_READ_SLIP}),
    Case("crossing_ff", "crossing", "ff", settings={"read_slip": CROSSING_READ_SLIP}),
    # the strobe part 3 sigma above the draws' mean, which the ss margin row judges
    Case("crossing_ss_part", "crossing", "ss",
         settings={"read_slip": CROSSING_READ_SLIP, "part_sigma": 3.0, "allowed_flags": ["trim_limit"]}),
    # the +3 sigma part at ff trains a wide run with little room below it, and heated its lone
    # zeros' window reaches below code 0, where no band one UI away fits the range
    Case("crossing_ff_part", "crossing", "ff",
         settings={"read_slip": CROSSING_READ_SLIP, "part_sigma": 3.0, "allowed_flags": ["trim_limit"]}),
    Case("crossing_timer", "crossing", "tt",
         settings={"read_slip": CROSSING_READ_SLIP, "drive": "timer", "temps": [25.0 + k for k in range(11)]}),
    Case("at_once_ss", "jump", "ss", settings={"read_slip": CROSSING_READ_SLIP, "temp_c": -10.0}),
    Case("vdd_step_tt", "vdd_step", "tt",
         settings={"read_slip": CROSSING_READ_SLIP, "vdd": 0.665, "settle_cycles": 2000}),
    Case("update_in_read", "update_in_read", "tt", settings={"read_slip": CROSSING_READ_SLIP, "temp_c": 33.0}),
    Case("update_in_zq_pause", "update_in_zq_pause", "tt",
         settings={"read_slip": CROSSING_READ_SLIP, "temp_c": 33.0, "pause_cycles": 1500}),
    Case("update_in_training", "update_in_training", "tt", settings={"read_slip": CROSSING_READ_SLIP}),
    Case("reset_in_update", "reset_in_update", "tt", settings={"read_slip": CROSSING_READ_SLIP, "temp_c": 33.0}),
    Case("past_window", "jump", "tt", settings={"read_slip": CROSSING_READ_SLIP, "temp_c": 45.0}),
]

# Cases that fail now, each with its reason. They still run and are printed as misses.
EXPECTED_MISSES = {
    "vref_offset": "with the read equaliser the tt eye referred to the pad is 141 mV high at a level of "
                   "103 mV, against 55 mV at 119 mV on the pad alone, so an eye moved up by 45 mV still "
                   "holds the VDDQ/4 code 64 and reaches above the top of the VREF range (0.2 V at tt); "
                   "the VREF codes end at 63 to 66, where the case wants them above 80",
}


@dataclass
class Outcome:
    name: str
    passed: bool
    ran: bool
    message: str = ""
    result: dict = None
    seconds: float = 0.0


@dataclass
class Bringup:
    pu_code: int
    pd_code: int
    vref_codes: list
    delay_code: int
    cycles: int
    flags: dict
    training_us: float
    slip: int = 0
    dcc_code: int = 0
    check_failures: list = field(default_factory=list)


def _runner():
    from cocotb_tools.runner import get_runner

    for path in (str(ROOT), str(CASES_DIR)):
        if path not in sys.path:
            sys.path.insert(0, path)
    return get_runner("icarus")


def build(folder):
    """Compile the top once for every case."""
    runner = _runner()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "build.log"
    try:
        runner.build(sources=[LOGIC / name for name in SOURCES], hdl_toplevel=TOP,
                     build_dir=folder / "sim", always=True, timescale=("1ns", "1ps"), log_file=log)
    except Exception as error:
        raise LogicBenchError(f"build failed ({error}), see {log}") from None
    return runner


def _failure_text(results_xml):
    tree = ElementTree.parse(results_xml)
    cases = tree.getroot().findall(".//testcase")
    if len(cases) != 1:
        raise LogicBenchError(f"{results_xml} holds {len(cases)} test results, not 1")
    failure = cases[0].find("failure")
    if failure is None:
        failure = cases[0].find("error")
    if failure is None:
        return None
    text = failure.get("message") or failure.text or "failed without a message"
    return text.strip().splitlines()[-1] if text.strip() else "failed without a message"


def run_case(runner, case, folder, model=None):
    """One case in its own simulation. Returns an Outcome; a case that cannot run did not pass."""
    folder = Path(folder).resolve() / case.name
    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / "result.json"
    results_xml = folder / "results.xml"
    for stale in (result_path, results_xml):
        stale.unlink(missing_ok=True)
    model = model if model is not None else model_file(case.corner)
    setup = dict(case.settings, kind=case.kind, corner=case.corner, seed=case.seed, model=model,
                 result=str(result_path))
    # Hide pytest from the runner, which would otherwise judge the results itself and exit
    start = time.time()
    pytest_name = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        runner.test(test_module="dq_ctrl_cases", hdl_toplevel=TOP, test_dir=CASES_DIR,
                    build_dir=folder.parent / "sim", extra_env={"DQ_CASE": json.dumps(setup)},
                    results_xml=str(results_xml), log_file=folder / "sim.log")
    except (Exception, SystemExit) as error:
        return Outcome(case.name, False, False, f"simulation did not run: {error!r}",
                       seconds=time.time() - start)
    finally:
        if pytest_name is not None:
            os.environ["PYTEST_CURRENT_TEST"] = pytest_name
    seconds = time.time() - start
    if not results_xml.is_file():
        return Outcome(case.name, False, False, "no results file", seconds=seconds)
    try:
        failure = _failure_text(results_xml)
    except (ElementTree.ParseError, LogicBenchError) as error:
        return Outcome(case.name, False, False, f"unreadable results: {error}", seconds=seconds)
    if failure is not None:
        return Outcome(case.name, False, True, failure, seconds=seconds)
    if not result_path.is_file():
        return Outcome(case.name, False, False, "passed but wrote no result", seconds=seconds)
    return Outcome(case.name, True, True, "", json.loads(result_path.read_text()), seconds)


def reset_test(folder, logic=LOGIC):
    """The Icarus reset test of the top, which fails on any unknown output."""
    folder = Path(folder).resolve() / "reset"
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "tb_top_reset.vvp"
    start = time.time()
    command = ["iverilog", "-g2012", "-s", "tb_top_reset", "-o", str(program)]
    command += [str(Path(logic) / name) for name in SOURCES + [RESET_BENCH]]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        return Outcome("reset", False, False, f"iverilog failed: {compiled.stderr.strip()[-300:]}")
    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    (folder / "sim.log").write_text(ran.stdout + ran.stderr)
    lines = ran.stdout.split("\n")
    seconds = time.time() - start
    if ran.returncode != 0 or not any(line.startswith("RESET_TEST ") for line in lines):
        return Outcome("reset", False, False, f"vvp ended without a verdict ({ran.returncode})",
                       seconds=seconds)
    if "RESET_TEST PASS" not in lines:
        unknown = [line for line in lines if line.startswith("UNKNOWN")]
        return Outcome("reset", False, True, "; ".join(unknown[:2]) or "reset test failed",
                       seconds=seconds)
    return Outcome("reset", True, True, seconds=seconds)


def bringup(model_json_path, folder, seed, zq_only=False, part_sigma=0.0, report_checks=False, trace=None):
    """One normal bring-up of the logic on a model file: codes, cycles and flags.

    With zq_only the run stops when ZQ calibration hands over to read training, so the
    codes are known before the transistor runs that need them. part_sigma names the strobe
    part that is trained: 0 for the nominal part, +3 or -3 for the parts that the margin
    rows judge (LinkModel.judged_parts). A judged part that runs the trim to the end of its
    range comes up with trim_limit raised, and the flag is returned with the codes. With
    report_checks, a bring-up that ends in mission mode returns its codes even where the logic
    bench's checks of the codes on the model fail (ZQ codes at the crossing, delay and VREF
    centred in the runs that training should take), with each failure in check_failures.
    With a trace path, every training read is written there as JSON: its VREF, delay and trim
    codes, its burst, and whether each bit's burst came back whole.
    """
    if not Path(model_json_path).is_file():
        raise LogicBenchError(f"no model file {model_json_path}")
    part_sigma = float(part_sigma)
    if not zq_only:
        strobe = check_trim_tables(model_json_path)
        if part_sigma and not strobe["part_codes"]:
            raise LogicBenchError(f"{model_json_path} holds no strobe draws, so it has no part at "
                                  f"{part_sigma:+g} sigma")
    runner = build(Path(folder) / "logic")
    settings = {"part_sigma": part_sigma}
    if part_sigma:
        settings["allowed_flags"] = ["trim_limit"]
    if report_checks:
        settings["report_checks"] = True
    if trace:
        settings["trace"] = str(Path(trace).resolve())
    case = Case("bringup", "zq_only" if zq_only else "normal", seed=seed, settings=settings)
    outcome = run_case(runner, case, Path(folder) / "logic", model=str(Path(model_json_path).resolve()))
    if not outcome.passed:
        raise LogicBenchError(f"bring-up on {model_json_path}: {outcome.message}")
    result = outcome.result
    return Bringup(result["pu_code"], result["pd_code"], result["vref_codes"], result["delay_code"],
                   result["cycles"], result["flags"], result["cycles"] * WORD_CLOCK_NS / 1000,
                   result.get("slip", 0), result["trim_code"], list(result.get("check_failures", [])))


@dataclass
class CrossingStep:
    temp_c: float
    vdd: float
    delay_code: int
    trim_code: int
    slip: int
    vref_codes: list
    update_cycles: int
    band_step: bool
    track_lost: bool
    flags: dict
    end: str = "done"


@dataclass
class Crossing:
    trained: Bringup
    steps: list
    check_failures: list = field(default_factory=list)
    note: str = ""


def crossing_path(table, step_c=CROSSING_STEP_C):
    """Temperatures from the drift table's own point to its hot end and then its cold end, each
    end left out where it is the own point, in steps of at most step_c."""
    if table is None:
        raise LogicBenchError("the model has no drift table, so it has no temperature range to cross")
    if not step_c > 0:
        raise LogicBenchError(f"temperature step {step_c} is not positive")
    own = table.own.temp_c
    temps = [item.temp_c for item in table.along_temperature()]
    path = [own]
    for end in (max(temps), min(temps)):
        if link.same_point(end, own):
            continue
        start = path[-1]
        count = max(1, math.ceil(abs(end - start) / step_c - 1e-9))
        path += [round(start + (end - start) * k / count, 6) for k in range(1, count + 1)]
    return path


def crossing_temps(model_json_path, step_c=CROSSING_STEP_C):
    """The default temperatures of a crossing on a model file: ss 105 to -10 C, ff -10 to 105 C and
    tt 25 to 105 to -10 C at 1 C a step."""
    try:
        data = json.loads(Path(model_json_path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise LogicBenchError(f"{model_json_path} is not a model file: {error}") from None
    if not isinstance(data, dict) or data.get("drift") is None:
        raise LogicBenchError(f"{model_json_path} has no drift table; make model-data writes it")
    try:
        table = link.drift_table(data["drift"], data.get("corner_params") or {})
    except (link.ModelError, TypeError, AttributeError) as error:
        raise LogicBenchError(f"{model_json_path}: {error}") from None
    return crossing_path(table, step_c)


def _whole(value, low, high, name):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise LogicBenchError(f"crossing result: {name} {value!r} is not a whole number from {low} to {high}")
    return value


def _truth(value, name):
    if not isinstance(value, bool):
        raise LogicBenchError(f"crossing result: {name} {value!r} is not true or false")
    return value


def _crossing_step(item, number):
    if not isinstance(item, dict):
        raise LogicBenchError(f"crossing result: step {number} is {item!r}, not a record")
    name = f"step {number}"
    try:
        temp_c, vdd = float(item["temp_c"]), float(item["vdd"])
        vref = item["vref_codes"]
        flags = item["flags"]
        end = item["end"]
        if not isinstance(vref, list) or len(vref) != 8:
            raise LogicBenchError(f"crossing result: {name} has VREF codes {vref!r}, not eight")
        if not isinstance(flags, dict):
            raise LogicBenchError(f"crossing result: {name} has flags {flags!r}, not a table")
        if end not in ("done", "lost", "timeout"):
            raise LogicBenchError(f"crossing result: {name} ended {end!r}")
        return CrossingStep(
            temp_c, vdd, _whole(item["delay_code"], 0, 255, f"{name} delay_code"),
            _whole(item["trim_code"], -31, 31, f"{name} trim_code"), _whole(item["slip"], 0, 15, f"{name} slip"),
            [_whole(code, 0, 127, f"{name} VREF code") for code in vref],
            _whole(item["update_cycles"], 0, 10**7, f"{name} update_cycles"),
            _truth(item["band_step"], f"{name} band_step"), _truth(item["track_lost"], f"{name} track_lost"),
            {key: _truth(value, f"{name} flag {key}") for key, value in flags.items()}, end)
    except KeyError as error:
        raise LogicBenchError(f"crossing result: {name} has no {error}") from None
    except (TypeError, ValueError) as error:
        raise LogicBenchError(f"crossing result: {name} is garbled ({error})") from None


def crossing_result(result, steps_expected=None):
    """The Crossing held in a crossing case's result. A field that is missing or of the wrong kind
    raises, and so do fewer steps than the path holds unless a check failure says why."""
    if not isinstance(result, dict):
        raise LogicBenchError(f"crossing result {result!r} is not a record")
    try:
        cycles = _whole(result["cycles"], 0, 10**9, "cycles")
        trained = Bringup(_whole(result["pu_code"], 0, 127, "pu_code"), _whole(result["pd_code"], 0, 127, "pd_code"),
                          [_whole(code, 0, 127, "VREF code") for code in result["vref_codes"]],
                          _whole(result["delay_code"], 0, 255, "delay_code"), cycles, dict(result["flags"]),
                          cycles * WORD_CLOCK_NS / 1000, _whole(result["slip"], 0, 15, "slip"),
                          _whole(result["trim_code"], -31, 31, "trim_code"),
                          list(result.get("bringup_check_failures", [])))
        steps = result["steps"]
        failures = result.get("check_failures", [])
        note = result.get("note", "")
    except KeyError as error:
        raise LogicBenchError(f"crossing result has no {error}") from None
    except TypeError as error:
        raise LogicBenchError(f"crossing result is garbled ({error})") from None
    if len(trained.vref_codes) != 8:
        raise LogicBenchError(f"crossing result has VREF codes {trained.vref_codes}, not eight")
    if not isinstance(steps, list) or not isinstance(failures, list):
        raise LogicBenchError("crossing result: steps and check_failures must be lists")
    steps = [_crossing_step(item, number) for number, item in enumerate(steps, 1)]
    if steps_expected is not None and len(steps) != steps_expected and not failures:
        raise LogicBenchError(f"crossing result holds {len(steps)} of {steps_expected} steps and no failure")
    return Crossing(trained, steps, [str(failure) for failure in failures], str(note))


def crossing(model_json_path, folder, seed, part_sigma=0.0, temps=None, vdd=None,
             read_slip=CROSSING_READ_SLIP, report_checks=True, drive="request"):
    """Bring-up at the first temperature, then a tracking update after each step of the path.

    temps is the path in C (crossing_temps of the model by default), vdd the supply of the
    whole crossing (None for the corner's own) and read_slip the slip of the band at code 255.
    With drive "request" each step is a track_req pulse, with the model's termination set back
    by the ZQ rerun that the timer makes in every interval; the bench's ZQ tables do not move,
    so a rerun would land the same pair. With drive "timer" INTERVAL is 1 and the timer's own
    ticks rerun ZQ and raise the updates, at about 0.4 CPU s a step against 0.05. Either way
    each bench step stands for one interval of the datasheet (100 ms, 1 C at 10 C/s).
    Returns a Crossing: the trained codes as a Bringup, one CrossingStep per update and the
    check failures (no lost track, no time-out, every update within 2500 cycles, the slip of
    the band held, the codes centred on the moved model at each end of the path). Without
    report_checks a failed check raises.
    """
    if not Path(model_json_path).is_file():
        raise LogicBenchError(f"no model file {model_json_path}")
    if drive not in ("request", "timer"):
        raise LogicBenchError(f"drive {drive!r} is not request or timer")
    strobe = check_trim_tables(model_json_path)
    part_sigma = float(part_sigma)
    if part_sigma and not strobe["part_codes"]:
        raise LogicBenchError(f"{model_json_path} holds no strobe draws, so it has no part at {part_sigma:+g} sigma")
    temps = crossing_temps(model_json_path) if temps is None else [float(temp) for temp in temps]
    if len(temps) < 2:
        raise LogicBenchError(f"a crossing needs at least two temperatures, got {temps}")
    settings = {"temps": temps, "vdd": vdd, "read_slip": int(read_slip), "part_sigma": part_sigma, "drive": drive}
    if part_sigma:
        settings["allowed_flags"] = ["trim_limit"]
    if report_checks:
        settings["report_checks"] = True
    runner = build(Path(folder) / "logic")
    case = Case("crossing", "crossing", seed=seed, settings=settings)
    outcome = run_case(runner, case, Path(folder) / "logic", model=str(Path(model_json_path).resolve()))
    if not outcome.passed:
        raise LogicBenchError(f"crossing on {model_json_path}: {outcome.message}")
    return crossing_result(outcome.result, len(temps) - 1)


def summary(result):
    if not result:
        return ""
    parts = [f"{result.get('state')}", f"pu/pd {result.get('pu_code')}/{result.get('pd_code')}",
             f"delay {result.get('delay_code')}", f"trim {result.get('trim_code')}",
             f"VREF {result.get('vref_codes')}"]
    if result.get("slip_found"):
        parts.append(f"slip {result['slip']}")
    if result.get("state") == "mission" and "training_us" in result:
        parts.append(f"{result['cycles']} cycles ({result['training_us']:.1f} us)")
    flags = [name for name, value in result.get("flags", {}).items() if value]
    parts.append("flags " + (",".join(flags) or "none"))
    for key in ("delay_codes", "pd_codes", "note"):
        if key in result:
            parts.append(f"{key} {result[key]}")
    return ", ".join(parts)


def tally(outcomes, expected_misses):
    """Failures and one line a case. A listed miss that fails is not counted, one that passes is."""
    failures = 0
    lines = []
    for outcome in outcomes:
        if outcome.name in expected_misses:
            if outcome.passed:
                failures += 1
                verdict = "FAIL (passes but is listed as a miss)"
            else:
                verdict = f"miss, listed: {expected_misses[outcome.name]} ({outcome.message})"
        elif outcome.passed:
            verdict = "pass"
        else:
            failures += 1
            verdict = "FAIL: " + outcome.message
        lines.append(f"  {outcome.name:14s} {verdict} [{outcome.seconds:.1f} s] {summary(outcome.result)}")
    return failures, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--case", action="append", help="run only these cases (and the reset test)")
    parser.add_argument("--models", type=Path, default=DATA, help="folder of the model_C.json files")
    parser.add_argument("--jobs", type=int, default=JOBS, help="cases run side by side")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    cases = [case for case in CASES if not arguments.case or case.name in arguments.case]

    outcomes = []
    print("logic: reset test", flush=True)
    outcomes.append(reset_test(folder))
    print("logic: building", TOP, flush=True)
    try:
        runner = build(folder)
    except LogicBenchError as error:
        print(f"logic: {error}", flush=True)
        runner = None
    def one(case):
        try:
            source = model_file(case.corner, arguments.models)
        except LogicBenchError as error:
            print(f"logic: case {case.name}: {error}", flush=True)
            return Outcome(case.name, False, False, str(error))
        print(f"logic: case {case.name} on {source}", flush=True)
        if runner is None:
            return Outcome(case.name, False, False, "the top did not build")
        # each case has its own copy of the built runner, which holds the settings of one test run
        return run_case(copy.copy(runner), case, folder, model=source)

    # the cases are independent simulations of the one build, run side by side
    with ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
        outcomes += list(pool.map(one, cases))

    failures, lines = tally(outcomes, EXPECTED_MISSES)
    for line in lines:
        print(line, flush=True)
    cannot_run = any(not outcome.ran for outcome in outcomes)

    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime
    print(f"logic: CPU time {cpu:.1f} s")
    print(f"failures = {failures}")
    print(f"tests = {len(outcomes)}")
    return 1 if cannot_run else 0


if __name__ == "__main__":
    sys.exit(main())
