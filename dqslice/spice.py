"""ngspice runs"""

import fcntl
import os
import re
import resource
import subprocess
import tempfile
import threading
import time
import tomllib
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lane.limits.toml"
CIRCUITS = ROOT / "circuits"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"

# per-fin junction estimate, 27 nm fin pitch by 37 nm diffusion
FIN_AREA = 1.0e-15
FIN_PERIMETER = 1.3e-7

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\b")


class SpiceError(RuntimeError):
    """A failed run. cpu_s holds the CPU seconds that its attempts took."""

    cpu_s = 0.0


class Result(tuple):
    """Figures and log of one run, which unpack as (figures, log), with its own CPU seconds.

    cpu_s counts every attempt of the run, failed ones and repeats included.
    """

    def __new__(cls, figures, log, cpu_s):
        result = super().__new__(cls, (figures, log))
        result.cpu_s = cpu_s
        return result

    @property
    def figures(self):
        return self[0]

    @property
    def log(self):
        return self[1]


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def header_text(corner, wire_scale=None):
    """Corner header in the same form that signoff writes."""
    entry = corners()[corner]
    model = PDK_ROOT / "asap7" / "models" / "ngspice" / f"7nm_{entry['process'].upper()}.pm"
    lines = [f"* {corner}", f".include {model}", ".option seed=1",
             f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    if wire_scale is not None:
        lines.append(f".param wire_scale={wire_scale}")
    return "\n".join(lines) + "\n"


def corner_from_env():
    """Corner header and cells as signoff hands them to a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        return None
    return Path(header), Path(netlist)


def cells_text(names=None):
    """Every circuit of circuits/, or the named ones, as one netlist."""
    files = sorted(CIRCUITS.glob("*.sp"))
    if names is not None:
        files = [CIRCUITS / f"{name}.sp" for name in names]
    return "".join(path.read_text() + "\n" for path in files)


def write_spiceinit(folder):
    """The folder's .spiceinit, which loads the kit's OSDI devices.

    Runs side by side in one folder each call this as they start, and ngspice reads the
    file as it starts, so the file is replaced whole and only when it differs: rewriting it
    in place let a run read it half written, load no devices and stop.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / ".spiceinit"
    text = f"set num_threads=1\nset ngbehavior=hsa\nosdi {OSDI}\n"
    if path.is_file() and path.read_text() == text:
        return
    staging = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    staging.write_text(text)
    os.replace(staging, path)


def check_log(text):
    """Raise on anything in an ngspice log that voids the run.

    Warnings of recovered steps (gmin or source stepping) pass. Errors, aborted or
    interrupted simulations, a time step too small and a failed measurement do not.
    """
    bad = []
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("warning"):
            continue
        if (lowered.startswith("error") or "aborted" in lowered or "interrupted" in lowered
                or "timestep too small" in lowered or "failed" in lowered and "meas" in lowered
                or "unknown model type" in lowered):
            bad.append(line.strip())
    if bad:
        raise SpiceError("ngspice: " + " | ".join(bad[:5]))


TRAN = re.compile(r"(?im)^[ \t]*\.tran[ \t]+(.*)$")


def _picoseconds(token):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(fs?|ps?|ns?|s)?", token.strip(), re.IGNORECASE)
    if not match:
        raise SpiceError(f"cannot read the time {token!r} on the .tran line")
    scale = {"f": 1e-3, "p": 1.0, "n": 1e3, "": 1e12, "s": 1e12}[(match.group(2) or "")[:1].lower()]
    return float(match.group(1)) * scale


def _tran_times(deck):
    """The time fields of the deck's one .tran line, and its uic flag if it has one."""
    lines = TRAN.findall(deck)
    if len(lines) != 1:
        raise SpiceError(f"a deck needs one .tran line, this one has {len(lines)}")
    tokens = lines[0].split()
    times = [token for token in tokens if token.lower() != "uic"]
    if not 2 <= len(times) <= 4:
        raise SpiceError(f"cannot read the .tran line {lines[0]!r}")
    return times, [token for token in tokens if token.lower() == "uic"]


def with_max_step(deck, step_ps):
    """The deck with the step limit of its one .tran line set to step_ps (picoseconds).

    The print step is cut to the limit where it is longer; the stop time, the start of
    the kept window and uic are kept.
    """
    if not (step_ps > 0):
        raise SpiceError(f"step limit {step_ps} is not positive")
    times, uic = _tran_times(deck)
    tstep, tstop = _picoseconds(times[0]), _picoseconds(times[1])
    tstart = _picoseconds(times[2]) if len(times) > 2 else 0.0
    fields = [f"{min(tstep, step_ps):g}p", f"{tstop:.6g}p", f"{tstart:.6g}p", f"{step_ps:g}p"] + uic
    return TRAN.sub(lambda _: ".tran " + " ".join(fields), deck, count=1)


def max_step_ps(deck):
    """The step limit of the deck's one .tran line in picoseconds, None if it sets none."""
    times, _ = _tran_times(deck)
    return _picoseconds(times[3]) if len(times) == 4 else None


def finer_steps(deck):
    """Step limits for the repeats of a failed run: two thirds and one third of the deck's."""
    step = max_step_ps(deck)
    return () if step is None else (round(step * 2 / 3, 3), round(step / 3, 3))


# niceness of the runs that only the mismatch draws need, so that the nominal runs that the
# rest of a bench waits on go first when the cores are all busy
DRAW_NICE = 10


def run(deck, folder, name="run", timeout=None, repeat_steps=(), log=print, nice=0):
    """Run one deck in batch mode in its own folder and return its Result.

    If the run fails and repeat_steps are given, the deck is run again at each of those
    step limits in turn (picoseconds, finest last) until one passes; each repeat is logged
    and keeps its own deck and log, named NAME_repeatN. A run whose repeats all fail raises.
    With nice, ngspice runs at that niceness. The Result's cpu_s, or the error's, is the
    sum of the attempts' own CPU times.
    """
    def once(text, run_name):
        return _run_once(text, folder, run_name, timeout, nice)

    try:
        return once(deck, name)
    except SpiceError as error:
        failures = [str(error)]
        spent = error.cpu_s
        for index, step in enumerate(repeat_steps, 1):
            log(f"spice: {name} failed ({failures[-1][:120]}), repeated at a {step:g} ps step limit")
            try:
                result = once(with_max_step(deck, step), f"{name}_repeat{index}")
            except SpiceError as again:
                failures.append(str(again))
                spent += again.cpu_s
                continue
            return Result(result.figures, result.log, spent + result.cpu_s)
        if len(failures) == 1:
            raise
        combined = SpiceError(" | then: ".join(failures))
        combined.cpu_s = spent
        raise combined from error


# Every ngspice run of the project on this machine takes one of a fixed number of slots, one
# a core, so that the benches that the sign-off runs side by side never hold more transistor
# runs than there are cores: sixteen copies of one strobe run on the 8 cores took 25.5 to
# 28.4 CPU s each, against 23.2 to 26.1 s for eight and 23.3 s alone, in one hour's runs
# (doc/cost_blocks.rst; the machine's own speed moved more than that between hours). The
# slots order the runs and share nothing between them. A run at a niceness, which only the mismatch
# draws need, looks for a free slot ten times less often, so that the nominal runs that a
# bench waits on mostly go first.
SLOT_DIR = ROOT / "build" / "ngspice-slots"
SLOTS_VARIABLE = "DQSLICE_SPICE_SLOTS"
SLOT_POLL_S = 0.05
PATIENT_POLLS = 10


def slot_count():
    """Slots for ngspice runs: DQSLICE_SPICE_SLOTS when set, else one a core."""
    text = os.environ.get(SLOTS_VARIABLE)
    if text is None:
        return os.cpu_count() or 1
    try:
        count = int(text)
    except ValueError:
        raise SpiceError(f"{SLOTS_VARIABLE}={text!r} is not a whole number") from None
    if count < 1:
        raise SpiceError(f"{SLOTS_VARIABLE}={text!r} gives no slot")
    return count


@contextmanager
def run_slot(folder=None, patient=False):
    """Hold one of the slot files under an exclusive lock for the length of a run."""
    folder = Path(folder or SLOT_DIR)
    folder.mkdir(parents=True, exist_ok=True)
    names = [folder / f"slot{index}" for index in range(slot_count())]
    while True:
        for path in names:
            handle = open(path, "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield path
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(SLOT_POLL_S * (PATIENT_POLLS if patient else 1))


def _run_once(deck, folder, name, timeout, nice=0):
    folder = Path(folder)
    write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    command = (["nice", "-n", str(int(nice))] if nice else []) + ["ngspice", "-b", path.name]
    with run_slot(patient=bool(nice)):
        code, log, cpu = run_command(command, folder, timeout)
    _book(folder, name, cpu)
    (folder / f"{name}.log").write_text(log)
    try:
        if code != 0:
            raise SpiceError(f"ngspice exited {code}, see {folder / (name + '.log')}")
        check_log(log)
    except SpiceError as error:
        error.cpu_s = cpu
        raise
    return Result(parse_figures(log), log, cpu)


# CPU time of runs

REAP_POLL_S = 0.05


def run_command(command, folder, timeout=None):
    """Run a command to its end: exit code, stdout then stderr, and its own CPU seconds.

    The process is reaped by os.wait4 on its own pid, whose rusage counts that process and
    the children it waited for. A difference of RUSAGE_CHILDREN across the run would also
    count every other run that ended meanwhile in another thread. A killed process gives a
    negative code, as in subprocess. A time-out kills it and raises TimeoutExpired.
    """
    with tempfile.TemporaryFile() as out, tempfile.TemporaryFile() as err:
        process = subprocess.Popen(command, cwd=folder, stdout=out, stderr=err)
        usage = _reap(process, timeout)
        out.seek(0)
        err.seek(0)
        text = out.read().decode(errors="replace") + err.read().decode(errors="replace")
    return process.returncode, text, usage.ru_utime + usage.ru_stime


def _reap(process, timeout):
    # never call Popen.wait here, which reaps the process and drops its rusage
    deadline = None if timeout is None else time.monotonic() + timeout
    try:
        while True:
            pid, status, usage = os.wait4(process.pid, 0 if deadline is None else os.WNOHANG)
            if pid:
                process.returncode = os.waitstatus_to_exitcode(status)
                return usage
            if time.monotonic() > deadline:
                raise subprocess.TimeoutExpired(process.args, timeout)
            time.sleep(REAP_POLL_S)
    except BaseException:
        if process.returncode is None:
            process.kill()
            _, status, _ = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        raise


_booked = []
_booked_lock = threading.Lock()


def _book(folder, name, cpu):
    with _booked_lock:
        _booked.append((Path(folder).resolve(), name, cpu))


def booked_runs(folder):
    """(folder, name, CPU seconds) of every run of this process in folder or below it."""
    top = Path(folder).resolve()
    with _booked_lock:
        return [entry for entry in _booked if entry[0] == top or top in entry[0].parents]


def booked_cpu_s(folder):
    """Sum of the own CPU seconds of this process's runs in folder or below it."""
    return sum(cpu for _, _, cpu in booked_runs(folder))


def process_cpu_s():
    """CPU seconds of this process and of every child it has reaped, since it started.

    This is a total for the end of a process. A difference of it across a window counts
    the runs that other threads end in that window.
    """
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return figures
