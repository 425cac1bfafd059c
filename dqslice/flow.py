"""Flow bench: the control logic through the kit's OpenROAD flow"""

import argparse
import hashlib
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

# no resolve(): a copy of the project must keep working in its own build folder
ROOT = Path(os.path.abspath(__file__)).parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
TIMING = FLOW / "timing.tcl"
FOLDER = ROOT / "build" / "flow"
LOGS = Path("logs") / "asap7" / "dq_ctrl" / "base"
STAMP = "inputs.sha256"
THREADS = 3
CHECKS = ("setup", "hold")
CORNERS = ("slow", "fast")
NO_PATH_PS = 1e6

SLACK = re.compile(r"^flow_slack (\S+) (\S+) (\S+)\s*$", re.MULTILINE)
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?")
STEP_TIME = re.compile(r"^Elapsed time: (\S+)\[h:\]min:sec\. CPU time: user (\S+) sys (\S+) ", re.MULTILINE)


class FlowError(RuntimeError):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({home!r}) holds no OpenROAD flow Makefile")
    return Path(home)


def inputs():
    """Every file that the flow reads from the project up to the routed layout."""
    logic = sorted((ROOT / "logic").glob("*.sv"))
    if not logic:
        raise FlowError(f"no logic in {ROOT / 'logic'}")
    return [CONFIG, FLOW / "post_cts.tcl", FLOW / "dq_ctrl_top.sdc", *logic]


def input_digest(paths):
    digest = hashlib.sha256()
    for path in paths:
        digest.update(str(path.relative_to(ROOT)).encode() + b"\0")
        digest.update(path.read_bytes() + b"\0")
    return digest.hexdigest()


def prepare(folder, log):
    """Keep the folder's earlier run only if it was made from the same inputs."""
    digest = input_digest(inputs())
    stamp = folder / STAMP
    if folder.exists():
        if stamp.is_file() and stamp.read_text().strip() == digest:
            log(f"flow: {folder} holds a run of the same inputs, make remakes only what is stale")
        else:
            log(f"flow: the inputs differ from those of the run in {folder}, starting again")
            shutil.rmtree(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stamp.write_text(digest + "\n")


def make(folder, log, threads, *arguments):
    """One make call of the flow on the logic, its output written to log."""
    command = ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
               f"NUM_CORES={threads}", *arguments]
    # Yosys's abc hangs under a long TMPDIR, so give it a short one
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"{' '.join(command[3:])} failed ({result.returncode}), see {log}:\n{tail}")


def parse_slacks(text):
    """Worst slack in ps of each check at each corner, from the lines of flow/timing.tcl."""
    slacks = {}
    for check, corner, value in SLACK.findall(text):
        if check not in CHECKS or corner not in CORNERS:
            raise FlowError(f"unknown slack line for {check} at {corner}")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{check} slack at {corner} is {value!r}") from None
        # an unconstrained design reports an infinite slack, which OpenSTA prints as about 1e30
        if number != number or abs(number) > NO_PATH_PS:
            raise FlowError(f"{check} slack at {corner} is {value!r}, no path was timed")
        if (check, corner) in slacks:
            raise FlowError(f"{check} slack at {corner} printed twice")
        slacks[(check, corner)] = number
    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS
               if (check, corner) not in slacks]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return slacks


def parse_violations(text):
    """The detailed router's violation count after its last iteration."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise FlowError("the detailed router printed no violation count")
    return int(counts[-1])


def parse_step_time(text):
    """Wall and CPU seconds of one flow step, from the time line that the flow adds to its log."""
    found = STEP_TIME.findall(text)
    if len(found) != 1:
        raise FlowError(f"{len(found)} time lines in the step's log, expected one")
    elapsed, user, system = found[0]
    try:
        parts = [float(part) for part in elapsed.split(":")]
        cpu = float(user) + float(system)
    except ValueError:
        raise FlowError(f"unreadable time line: {elapsed} user {user} sys {system}") from None
    if len(parts) not in (2, 3) or min(parts) < 0 or cpu < 0:
        raise FlowError(f"unreadable elapsed time {elapsed!r}")
    wall = 0.0
    for part in parts:
        wall = wall * 60 + part
    return wall, cpu


def step_times(logs, since):
    """Wall and CPU seconds of each step whose log was written since the given time."""
    times = {}
    for path in sorted(logs.glob("*.log")):
        if path.stat().st_mtime < since:
            continue
        text = path.read_text(errors="replace")
        # logs of make's own helpers carry no time line
        if "Elapsed time:" not in text:
            continue
        times[path.stem] = parse_step_time(text)
    return times


def figures(slacks, violations):
    """The bench's figures: worst setup and hold slack over both corners, in ns."""
    result = {}
    for check in CHECKS:
        for corner in CORNERS:
            result[f"{check}_slack_{corner}_ns"] = slacks[(check, corner)] / 1000.0
        result[f"{check}_slack_ns"] = min(slacks[(check, corner)] for corner in CORNERS) / 1000.0
    result["route_violations"] = violations
    return result


def run(folder, threads, log=print):
    folder = Path(os.path.abspath(folder))
    prepare(folder, log)
    logs = folder / LOGS

    # synthesis to the final layout
    log(f"flow: {CONFIG.relative_to(ROOT)} through {flow_home()}, in {folder}, {threads} threads")
    start = time.time()
    make(folder, folder / "flow.log", threads)
    log(f"flow: finished in {time.time() - start:.0f} s")
    for step, (wall, cpu) in step_times(logs, start).items():
        log(f"flow: step {step:24s} {wall:8.0f} s {cpu:8.0f} CPU s")
    route_log = logs / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"no detailed route log {route_log}")
    violations = parse_violations(route_log.read_text())

    # timing of the routed logic
    make(folder, folder / "timing.log", threads, "run", f"RUN_SCRIPT={TIMING}")
    slacks = parse_slacks((folder / "timing.log").read_text())
    return figures(slacks, violations)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--threads", type=int, default=THREADS)
    arguments = parser.parse_args(argv)
    try:
        found = run(arguments.folder, arguments.threads)
    except (FlowError, OSError) as error:
        print(f"flow: failed: {error}", flush=True)
        return 1

    # the bench is one process, so every child that ended is part of its flow
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    found["flow_cpu_s"] = usage.ru_utime + usage.ru_stime
    for key, value in found.items():
        print(f"{key} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
