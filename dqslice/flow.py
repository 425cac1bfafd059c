"""Flow bench: the control logic through the kit's OpenROAD flow"""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
TIMING = FLOW / "timing.tcl"
# OpenROAD threads; the benches of the other corners run beside the flow
THREADS = 2
CHECKS = ("setup", "hold")
CORNERS = ("slow", "fast")
NO_PATH_PS = 1e6

SLACK = re.compile(r"^flow_slack (\S+) (\S+) (\S+)\s*$", re.MULTILINE)
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?")


class FlowError(RuntimeError):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({home!r}) holds no OpenROAD flow Makefile")
    return Path(home)


def make(folder, log, *arguments):
    """One make call of the flow on the logic, its output written to log."""
    command = ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
               f"NUM_CORES={THREADS}", *arguments]
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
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


def figures(slacks, violations):
    """The bench's figures: worst setup and hold slack over both corners, in ns."""
    result = {}
    for check in CHECKS:
        for corner in CORNERS:
            result[f"{check}_slack_{corner}_ns"] = slacks[(check, corner)] / 1000.0
        result[f"{check}_slack_ns"] = min(slacks[(check, corner)] for corner in CORNERS) / 1000.0
    result["route_violations"] = violations
    return result


def run(folder, log=print):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    logs = folder / "logs" / "asap7" / "dq_ctrl" / "base"

    # synthesis to the final layout
    log(f"flow: {CONFIG.relative_to(ROOT)} through {flow_home()}, in {folder}")
    start = time.monotonic()
    make(folder, folder / "flow.log")
    log(f"flow: finished in {time.monotonic() - start:.0f} s")
    route_log = logs / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"no detailed route log {route_log}")
    violations = parse_violations(route_log.read_text())

    # timing of the routed logic
    make(folder, folder / "timing.log", "run", f"RUN_SCRIPT={TIMING}")
    slacks = parse_slacks((folder / "timing.log").read_text())
    return figures(slacks, violations)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow")))
    arguments = parser.parse_args(argv)
    try:
        found = run(arguments.folder)
    except (FlowError, OSError) as error:
        print(f"flow: failed: {error}", flush=True)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    found["flow_cpu_s"] = usage.ru_utime + usage.ru_stime
    for key, value in found.items():
        print(f"{key} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
