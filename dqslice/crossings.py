"""Crossed corners"""

import argparse
import hashlib
import json
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from . import spice, support

# Each crossing starts from a locked corner and overrides a few of its values. The
# locked corners pair slow transistors with hot, low supplies and slow passives, and
# these take the pairings apart.
CROSSINGS = {
    "ss_cold": ("ss", {"temp": -10}),
    "ff_hot_low": ("ff", {"temp": 105, "vdd": 0.665, "vddq": 0.475}),
    "ss_fast_passives": ("ss", {"res_scale": 0.8, "cap_scale": 0.9}),
    "ff_slow_passives": ("ff", {"res_scale": 1.2, "cap_scale": 1.1}),
}

# specification ranges of supply, temperature and passives
RANGES = {
    "vdd": (0.665, 0.735),
    "vddq": (0.475, 0.525),
    "temp": (-10, 105),
    "res_scale": (0.8, 1.2),
    "cap_scale": (0.9, 1.1),
}

# bench figures judged at a crossing: (figure, low, high, source)
BUDGETS = {
    "lvstl_drv_dc": [
        ("pullup_ohm", 36.0, 44.0, "specification, impedance"),
        ("pulldown_ohm", 36.0, 44.0, "specification, impedance"),
        ("odt_ohm", 36.0, 44.0, "specification, impedance"),
        ("dq_termination_ohm", 36.0, 44.0, "specification, impedance"),
        ("pu_code", 1, 126, "architecture, code inside its range"),
        ("pd_code", 1, 126, "architecture, code inside its range"),
        ("pullup_half_lsb_pct", None, 1.0, "architecture, impedance budget"),
        ("pulldown_half_lsb_pct", None, 1.0, "architecture, impedance budget"),
    ],
    "ser4_tb": [
        ("dout_rise_ps", None, 20.0, "architecture, ser4"),
        ("dout_fall_ps", None, 20.0, "architecture, ser4"),
        ("bit_errors", None, 0, "architecture, ser4"),
        ("qclk_phase_err_ps", None, 2.0, "architecture, qclk_buf"),
    ],
    "sampler_tb": [
        ("decisions_wrong", None, 0, "architecture, sampler"),
        ("clk_to_q_5mv_ps", None, 75.0, "architecture, sampler"),
    ],
    "retimer_tb": [
        ("bit_errors_low", None, 0, "architecture, retimer"),
        ("bit_errors_high", None, 0, "architecture, retimer"),
        ("nibbles_checked_low", 12, None, "architecture, retimer"),
        ("nibbles_checked_high", 12, None, "architecture, retimer"),
    ],
    "vref_dac_tb": [
        ("span_lo_frac", None, 0.1 + 0.3 / 127, "architecture, vref_dac"),
        ("span_hi_frac", 0.4 - 0.3 / 127, None, "architecture, vref_dac"),
        ("step_max_mv", None, 1.25, "architecture, vref_dac"),
        ("nonmonotonic", None, 0, "architecture, vref_dac"),
        ("settle_ns", None, 30.0, "architecture, vref_dac"),
    ],
    "zq_cmp_tb": [
        ("offset_mv", -1.5, 1.5, "architecture, zq_cmp, one draw against the 3-sigma limit"),
    ],
    "dqs_path_tb": [
        ("worst_step_ps", None, 6.0, "specification, strobe delay step"),
        ("fine_step_mean_ps", None, 6.0, "specification, strobe delay step"),
        ("range_ui", 1.25, None, "specification, strobe delay range"),
        ("duty_error_worst_ps", -1.5, 1.5, "architecture, dqs_rx with dqs_buf, before mismatch"),
    ],
}


class CrossingError(ValueError):
    pass


@dataclass
class Verdict:
    figure: str
    value: float
    low: float | None
    high: float | None
    source: str
    passed: bool


def entry(name):
    """Corner entry of a crossing, in the form of spice.corners()."""
    if name not in CROSSINGS:
        raise CrossingError(f"unknown crossing {name!r}, expected one of {', '.join(sorted(CROSSINGS))}")
    base_name, changes = CROSSINGS[name]
    base = spice.corners()[base_name]
    result = {"name": name, "process": base["process"], "temp": base["temp"], "vdd": base["vdd"],
              "params": dict(base.get("params", {}))}

    # apply the overrides
    for key, value in changes.items():
        if key in ("temp", "vdd"):
            result[key] = value
        elif key in result["params"]:
            result["params"][key] = value
        else:
            raise CrossingError(f"crossing {name}: {key} is not a corner value")

    # hold every value to the specification's ranges
    values = {"vdd": result["vdd"], "temp": result["temp"], **result["params"]}
    for key, (low, high) in RANGES.items():
        if key not in values:
            raise CrossingError(f"crossing {name}: no {key}")
        if not low <= values[key] <= high:
            raise CrossingError(f"crossing {name}: {key}={values[key]} outside {low}..{high}")
    return result


def header_text(name, wire_scale=None):
    """Crossing header in the same form as spice.header_text."""
    corner = entry(name)
    model = spice.PDK_ROOT / "asap7" / "models" / "ngspice" / f"7nm_{corner['process'].upper()}.pm"
    lines = [f"* {name}", f".include {model}", ".option seed=1",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    if wire_scale is not None:
        lines.append(f".param wire_scale={wire_scale}")
    return "\n".join(lines) + "\n"


def judge(bench, figures):
    """Hold a bench's figures to its budgets. A missing or non-finite figure raises."""
    if bench not in BUDGETS:
        raise CrossingError(f"no budgets for bench {bench!r}")
    verdicts = []
    for figure, low, high, source in BUDGETS[bench]:
        if figure not in figures:
            raise CrossingError(f"{bench}: figure {figure} missing")
        value = float(figures[figure])
        if value != value or value in (float("inf"), float("-inf")):
            raise CrossingError(f"{bench}: figure {figure} is {value}")
        passed = (low is None or value >= low) and (high is None or value <= high)
        verdicts.append(Verdict(figure, value, low, high, source, passed))
    return verdicts


def git_text(revision, path):
    result = subprocess.run(["git", "show", f"{revision}:{path}"], cwd=spice.ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise CrossingError(f"no {path} at {revision}: {result.stderr.strip()}")
    return result.stdout


def sources(bench, revision=None):
    """Deck and cells text of a bench, from the working tree or from a git revision."""
    deck = f"benches/{bench}.sp"
    if revision is None:
        if not (spice.ROOT / deck).exists():
            raise CrossingError(f"no bench {deck}")
        return (spice.ROOT / deck).read_text(), spice.cells_text()
    listing = subprocess.run(["git", "ls-tree", "--name-only", revision, "circuits/"], cwd=spice.ROOT,
                             capture_output=True, text=True)
    names = sorted(name for name in listing.stdout.split() if name.endswith(".sp"))
    if listing.returncode != 0 or not names:
        raise CrossingError(f"no circuits at {revision}")
    return git_text(revision, deck), "".join(git_text(revision, name) + "\n" for name in names)


def run_bench(deck, cells, bench, name, folder, wire_scale=1.0):
    """Run one bench deck at a crossing or a locked corner, return figures and the run's own CPU seconds.

    A failed run raises SpiceError, whose cpu_s holds the CPU seconds it took.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = header_text(name, wire_scale) if name in CROSSINGS else spice.header_text(name, wire_scale)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)

    # channel and code files that the deck includes
    support.write_support(deck, folder, name)

    result = spice.run(deck, folder, name=bench)
    return result.figures, result.cpu_s


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run block benches at the crossed corners.")
    parser.add_argument("--bench", required=True, help="comma-separated bench names from benches/")
    parser.add_argument("--crossing", default=",".join(CROSSINGS),
                        help="comma-separated crossings or locked corners (default: every crossing)")
    parser.add_argument("--revision", help="take benches and circuits from this git revision (default: working tree)")
    parser.add_argument("--results", type=Path, default=spice.ROOT / "build" / "cross" / "results.json")
    args = parser.parse_args(argv)

    # check every name and read every deck before the first run
    benches = args.bench.split(",")
    names = args.crossing.split(",")
    for name in names:
        if name not in CROSSINGS and name not in spice.corners():
            raise CrossingError(f"unknown crossing or corner {name!r}")
    revision = None
    if args.revision:
        resolved = subprocess.run(["git", "rev-parse", "--verify", args.revision + "^{commit}"],
                                  cwd=spice.ROOT, capture_output=True, text=True)
        if resolved.returncode != 0:
            raise CrossingError(f"unknown revision {args.revision!r}")
        revision = resolved.stdout.strip()
    texts = {bench: sources(bench, revision) for bench in benches}

    # run one deck at a time and keep every result
    results = json.loads(args.results.read_text()) if args.results.exists() else []
    misses = 0
    for bench in benches:
        for name in names:
            folder = spice.ROOT / "build" / "cross" / bench / name
            print(f"{bench} at {name}, run in {folder}", flush=True)

            # A run that fails counts as a miss, and the next run still goes ahead.
            cpu = 0.0
            try:
                figures, cpu = run_bench(*texts[bench], bench, name, folder)
                verdicts = judge(bench, figures) if bench in BUDGETS else []
                error = None
            except (spice.SpiceError, CrossingError) as failure:
                cpu = getattr(failure, "cpu_s", cpu)
                figures, verdicts, error = {}, [], str(failure)
                print(f"  FAILED: {error}")
                misses += 1

            for verdict in verdicts:
                status = "pass" if verdict.passed else "MISS"
                print(f"  {verdict.figure} = {verdict.value:.6g}  [{verdict.low}, {verdict.high}]  {status}")
            print(f"  cpu_s = {cpu:.1f}", flush=True)
            misses += sum(not verdict.passed for verdict in verdicts)
            digest = hashlib.sha256("".join(texts[bench]).encode()).hexdigest()[:12]
            results.append({"bench": bench, "crossing": name, "revision": revision or "working tree",
                            "sources_sha256": digest, "cpu_s": round(cpu, 1), "error": error,
                            "figures": figures, "verdicts": [asdict(v) for v in verdicts]})
            args.results.parent.mkdir(parents=True, exist_ok=True)
            args.results.write_text(json.dumps(results, indent=1) + "\n")
    print(f"{misses} misses, failed runs included")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
