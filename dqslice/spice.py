"""ngspice runs"""

import os
import re
import subprocess
import tomllib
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
    pass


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
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nosdi {OSDI}\n")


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
                or "timestep too small" in lowered or "failed" in lowered and "meas" in lowered):
            bad.append(line.strip())
    if bad:
        raise SpiceError("ngspice: " + " | ".join(bad[:5]))


def run(deck, folder, name="run", timeout=None):
    """Run one deck in batch mode in its own folder and return its printed figures and log."""
    folder = Path(folder)
    write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode}, see {folder / (name + '.log')}")
    check_log(log)
    return parse_figures(log), log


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
