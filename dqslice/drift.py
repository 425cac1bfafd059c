"""Timing and termination drift after training"""

import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import numpy as np

from . import common, ctle, impedance, logicbench, model, spice, strobe, zq

DRIFT_CODES = (0, 64, 128, 192, 255)
WORKERS = 4
LOGIC_SEED = 1
GROUP_DELAY_HZ = 2e9
GROUP_DELAY_POINTS = 5
TARGET_OHM = 40.0
# The probes run at the sweep's step limit rather than the placement probe's 5 ps. At tt the
# 5 ps limit moved the delays by 2.0 to 4.9 ps (codes 0 to 255) and the odd timing by up to
# 0.6 ps, though their moves from 25 to 105 C by at most 0.21 ps, for 28 % less CPU time.
PROBE_STEP_PS = strobe.STEP_PS
DATA = spice.ROOT / "dqslice" / "data"

# Each corner is recognised by its own temperature and VDD, and is measured there first and
# then at the listed points. Process, passives, VDDQ and zq_ref_ohm stay at the corner's own.
CONDITIONS = {
    (25.0, 0.700): ((-10.0, 0.700), (105.0, 0.700), (25.0, 0.665), (25.0, 0.735)),
    (105.0, 0.665): ((-10.0, 0.665), (105.0, 0.735)),
    (-10.0, 0.735): ((105.0, 0.735), (-10.0, 0.665)),
}
TEMP_TOLERANCE_C = 1e-6
VDD_TOLERANCE_V = 1e-6

# corner parameters that a model file must share with the header it is measured at
HELD_PARAMS = ("temp", "vdd", "vddq", "res_scale", "cap_scale", "zq_ref_ohm")


class DriftError(RuntimeError):
    pass


# Conditions

def moved_header(header, temp_c=None, vdd=None):
    """The corner header with a later .temp and .param vdd line where they are given.

    ngspice takes the last .temp and the last value of a repeated .param, and so do the
    project's header readers, so the corner's own lines are left in place.
    """
    if not isinstance(header, str) or not header.strip():
        raise DriftError("no corner header to move")
    lines = []
    if temp_c is not None:
        lines.append(f".temp {_number(temp_c, 'temperature'):.6g}")
    if vdd is not None:
        vdd = _number(vdd, "vdd")
        if vdd <= 0:
            raise DriftError(f"vdd {vdd} V is not positive")
        lines.append(f".param vdd={vdd:.6g}")
    if not lines:
        return header
    return header.rstrip("\n") + "\n" + "\n".join(lines) + "\n"


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise DriftError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise DriftError(f"{name} {value} is not finite")
    return value


def header_point(header):
    """Temperature and VDD of a corner header, the last value of each where one repeats."""
    try:
        params = common.header_params(header)
    except (ValueError, IndexError) as error:
        raise DriftError(f"cannot read the corner header: {error}") from None
    if "temp" not in params:
        raise DriftError("corner header sets no temperature")
    return params["temp"], params["vdd"]


def same_point(first, second):
    return (abs(first[0] - second[0]) <= TEMP_TOLERANCE_C
            and abs(first[1] - second[1]) <= VDD_TOLERANCE_V)


def conditions(header):
    """(temp_c, vdd) of every drift run at the header's corner, its own point first."""
    point = header_point(header)
    for own, others in CONDITIONS.items():
        if same_point(point, own):
            return [own] + list(others)
    raise DriftError(f"{point[0]:g} C and {point[1]:g} V are not the point of a known corner")


def far_condition(points):
    """The first point after the own one at another temperature, where ZQ is run again."""
    own = points[0]
    for point in points[1:]:
        if abs(point[0] - own[0]) > TEMP_TOLERANCE_C:
            return point
    raise DriftError("no condition moves the temperature")


def condition_tag(point, own):
    """Short name of a condition: own, or the moved temperature and VDD (tm10, t105, v665)."""
    parts = []
    if abs(point[0] - own[0]) > TEMP_TOLERANCE_C:
        parts.append("t" + f"{point[0]:g}".replace("-", "m").replace(".", "p"))
    if abs(point[1] - own[1]) > VDD_TOLERANCE_V:
        parts.append("v" + f"{1e3 * point[1]:g}".replace(".", "p"))
    return "_".join(parts) or "own"


def describe(point):
    return f"{point[0]:g} C, {point[1]:.3f} V"


def header_at(header, point):
    """The header moved to point, with only the coordinates that differ appended."""
    own = header_point(header)
    temp_c = point[0] if abs(point[0] - own[0]) > TEMP_TOLERANCE_C else None
    vdd = point[1] if abs(point[1] - own[1]) > VDD_TOLERANCE_V else None
    return moved_header(header, temp_c, vdd)


# Runs side by side

def side_by_side(jobs, workers=WORKERS):
    """Run callables by key on at most `workers` threads, each a chain of single ngspice runs."""
    if not jobs:
        return {}
    with ThreadPoolExecutor(min(workers, len(jobs))) as pool:
        futures = {key: pool.submit(job) for key, job in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


# Strobe path

def probe_at(header, cells, folder, pd_code, codes, point, max_step, log):
    moved = header_at(header, point)
    edges, cpu = strobe.probe(moved, cells, folder, pd_code, codes=codes, max_step=max_step, log=log)
    missing = [code for code in codes if code not in edges]
    if missing:
        raise DriftError(f"the probe at {describe(point)} gave no edge at codes {missing}")
    delay = [edges[code].delay_ps for code in codes]
    odd = [edges[code].odd_ps for code in codes]
    if not all(math.isfinite(value) for value in delay + odd) or min(delay) <= 0:
        raise DriftError(f"the probe at {describe(point)} gave delays {delay} and odd timing {odd}")
    log(f"drift: strobe at {describe(point)}, delay "
        + " ".join(f"{value:.2f}" for value in delay) + " ps, odd "
        + " ".join(f"{value:+.2f}" for value in odd) + f" ps, {cpu:.0f} CPU s")
    return {"temp_c": point[0], "vdd": point[1], "delay_ps": delay, "odd_ps": odd, "cpu_s": cpu}


def strobe_jobs(header, cells, folder, pd_code, codes, points, max_step, log):
    own = header_point(header)
    return {("strobe", point): partial(probe_at, header, cells, Path(folder) / f"strobe_{condition_tag(point, own)}",
                                       pd_code, tuple(codes), point, max_step, log)
            for point in points}


def strobe_drift(header, cells, folder, pd_code, codes=DRIFT_CODES, points=None, max_step=PROBE_STEP_PS,
                 log=print):
    """Probe delay and odd timing at the codes, one run a condition, in the order of points.

    points defaults to every condition of the header's corner.
    """
    points = conditions(header) if points is None else list(points)
    found = side_by_side(strobe_jobs(header, cells, folder, pd_code, codes, points, max_step, log))
    return [found["strobe", point] for point in points]


# Read equaliser

def group_delay_ps(frequency, transfer, at_hz=GROUP_DELAY_HZ, points=GROUP_DELAY_POINTS):
    """Group delay at at_hz, ps: the slope of a quadratic fit of the phase to the nearest points."""
    frequency = np.asarray(frequency, float)
    transfer = np.asarray(transfer, complex)
    if frequency.ndim != 1 or frequency.shape != transfer.shape:
        raise DriftError("frequency and transfer differ in shape")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(transfer))):
        raise DriftError("the transfer holds a value that is not finite")
    if frequency.size < points or np.any(np.diff(frequency) <= 0):
        raise DriftError(f"need {points} frequencies, rising")
    if not frequency[0] < at_hz < frequency[-1]:
        raise DriftError(f"{at_hz:g} Hz lies outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    nearest = int(np.argmin(np.abs(frequency - at_hz)))
    first = min(max(nearest - points // 2, 0), frequency.size - points)
    window = slice(first, first + points)
    if not np.all(np.abs(transfer[window]) > 0):
        raise DriftError(f"the transfer is zero near {at_hz:g} Hz")

    # unwrap the window alone, so that a wrap far from at_hz cannot reach it
    phase = np.unwrap(np.angle(transfer[window]))
    omega = 2 * np.pi * (frequency[window] - at_hz)
    slope = np.polyfit(omega, phase, 2)[1]
    return -1e12 * slope


def vref_code(header, cells, folder, log=print):
    """The equaliser's VREF code as the blocks bench chooses it: the tap nearest a quarter of VDDQ."""
    levels, _ = ctle.vref_table(header, cells, folder, log)
    return int(np.argmin(np.abs(levels - common.header_params(header)["vddq"] / 4)))


def ctle_at(header, cells, folder, code, point, log):
    """Group delay of the equaliser at the default boost, pad to differential output, at point.

    VREF stays at the code trained at the corner's own point, at that code's level here.
    """
    moved = header_at(header, point)
    folder = Path(folder)
    levels, _ = ctle.vref_table(moved, cells, folder / "vref", log)
    bench = ctle.Bench(moved, cells, folder, log)
    deck = ctle.ac_deck(bench.params, levels, code, noise=False, boost_codes=(common.BOOST_DEFAULT,))
    bench.run(deck, "ac")
    waves = bench.waves(f"ac_code{common.BOOST_DEFAULT}.dat", ctle.AC_VECTORS)
    delay = group_delay_ps(waves["time"], waves["h_re"] + 1j * waves["h_im"])
    log(f"drift: equaliser at {describe(point)}, {delay:.3f} ps at {GROUP_DELAY_HZ / 1e9:g} GHz")
    return delay


# Termination and ZQ

def impedance_at(header, cells, folder, pu_code, pd_code, point, log):
    result = impedance.measure(header_at(header, point), cells, folder, pu_code, pd_code)
    log(f"drift: impedance at {describe(point)}, pull-up {result.pullup_ohm:.2f}, pull-down "
        f"{result.pulldown_ohm:.2f}, termination {result.dq_termination_ohm:.2f} ohm")
    return result


def zq_rerun(header, cells, folder, point, log):
    """ZQ calibration again at point: the replica tables, the logic's ZQ loop, and the ohms at its codes."""
    moved = header_at(header, point)
    folder = Path(folder)
    log(f"drift: ZQ again at {describe(point)}")
    tables = zq.sweep(moved, cells, folder / "zq", seeds=(), log=log)
    zq_path = folder / "model_zq.json"
    model.LinkModel.for_zq(tables, common.header_params(moved)).to_json(zq_path)
    found = zq_codes(zq_path, folder / "logic_zq")
    result = impedance.measure(moved, cells, folder / "impedance", found[0], found[1])
    log(f"drift: after ZQ at {describe(point)}, pu {found[0]}, pd {found[1]}, pull-up {result.pullup_ohm:.2f}, "
        f"pull-down {result.pulldown_ohm:.2f}, termination {result.dq_termination_ohm:.2f} ohm")
    return result


def zq_codes(model_path, folder):
    """pu and pd codes of the logic's ZQ loop on a model file. A raised flag fails."""
    found = logicbench.bringup(model_path, folder, LOGIC_SEED, zq_only=True)
    flags = sorted(flag for flag, value in found.flags.items() if value)
    if flags:
        raise DriftError(f"the ZQ loop on {model_path} raised {', '.join(flags)}")
    return found.pu_code, found.pd_code


# Table and figures

def worst_impedance(values, target=TARGET_OHM):
    """The value furthest from target, the first of equals."""
    values = [_number(value, "impedance") for value in values]
    if not values:
        raise DriftError("no impedance to judge")
    return max(values, key=lambda value: abs(value - target))


def slopes(points, values):
    """Change per degree at the own VDD and per mV at the own temperature, between the range ends.

    points[0] is the corner's own point. Each slope takes the conditions that keep the other
    coordinate at its own value.
    """
    if len(points) != len(values):
        raise DriftError(f"{len(points)} conditions and {len(values)} values")
    own = points[0]
    values = [_number(value, "value") for value in values]

    def ends(axis, other, tolerance):
        kept = [(point[axis], value) for point, value in zip(points, values)
                if abs(point[other] - own[other]) <= tolerance]
        low, high = min(kept), max(kept)
        if high[0] - low[0] <= 0:
            raise DriftError(f"the conditions do not move {'VDD' if axis else 'the temperature'}")
        return (high[1] - low[1]) / (high[0] - low[0])

    return ends(0, 1, VDD_TOLERANCE_V), ends(1, 0, TEMP_TOLERANCE_C) / 1e3


def build_table(codes, strobe_runs, ctle_delays, terminations):
    """The model's drift table from per-condition results, all in the order of the conditions."""
    if not (len(strobe_runs) == len(ctle_delays) == len(terminations)) or not strobe_runs:
        raise DriftError("the runs do not cover the same conditions")
    rows = []
    for run, delay, ohm in zip(strobe_runs, ctle_delays, terminations):
        rows.append({"temp_c": float(run["temp_c"]), "vdd": float(run["vdd"]),
                     "delay_ps": [float(value) for value in run["delay_ps"]],
                     "odd_ps": [float(value) for value in run["odd_ps"]],
                     "ctle_delay_ps": float(delay), "termination_ohm": float(ohm)})
    table = {"codes": [int(code) for code in codes], "conditions": rows}
    check_table(table)
    return table


def check_table(table):
    """Raise unless a drift table is whole: the codes once each, and every figure finite."""
    if not isinstance(table, dict) or "codes" not in table or "conditions" not in table:
        raise DriftError("drift table needs codes and conditions")
    codes = table["codes"]
    if not codes or len(set(codes)) != len(codes) or any(not 0 <= code < strobe.CODES for code in codes):
        raise DriftError(f"drift codes {codes} are not distinct delay codes")
    rows = table["conditions"]
    if not rows:
        raise DriftError("drift table has no conditions")
    for row in rows:
        for key in ("temp_c", "vdd", "ctle_delay_ps", "termination_ohm"):
            if key not in row:
                raise DriftError(f"drift condition {row} has no {key}")
            _number(row[key], key)
        for key in ("delay_ps", "odd_ps"):
            if len(row.get(key, ())) != len(codes):
                raise DriftError(f"drift condition at {row['temp_c']:g} C, {row['vdd']:g} V needs one "
                                 f"{key} a code")
            for value in row[key]:
                _number(value, key)
        if row["termination_ohm"] <= 0 or min(row["delay_ps"]) <= 0:
            raise DriftError(f"drift condition at {row['temp_c']:g} C, {row['vdd']:g} V has a figure below zero")
    points = [(row["temp_c"], row["vdd"]) for row in rows]
    if any(same_point(points[0], point) for point in points[1:]):
        raise DriftError("a drift condition repeats the corner's own point")


def drift_figures(table, held, rerun):
    """Printable figures of a drift table, the held codes' ohms and the ZQ rerun.

    held is one impedance.Impedance a condition, rerun the one after ZQ at the far point.
    """
    check_table(table)
    rows = table["conditions"]
    points = [(row["temp_c"], row["vdd"]) for row in rows]
    if len(held) != len(points):
        raise DriftError(f"{len(held)} impedance runs for {len(points)} conditions")
    own = points[0]
    tags = [condition_tag(point, own) for point in points]
    figures = {}

    # time the strobe path at each code
    for index, code in enumerate(table["codes"]):
        for name in ("delay", "odd"):
            values = [row[f"{name}_ps"][index] for row in rows]
            figures.update({f"drift_{name}_ps_c{code}_{tag}": value for tag, value in zip(tags, values)})
            per_c, per_mv = slopes(points, values)
            figures[f"drift_{name}_ps_per_c_c{code}"] = per_c
            figures[f"drift_{name}_ps_per_mv_c{code}"] = per_mv

    # add the equaliser and termination
    for name, values in (("ctle_delay_ps", [row["ctle_delay_ps"] for row in rows]),
                         ("termination_ohm", [row["termination_ohm"] for row in rows])):
        figures.update({f"drift_{name}_{tag}": value for tag, value in zip(tags, values)})
        per_c, per_mv = slopes(points, values)
        figures[f"drift_{name}_per_c"] = per_c
        figures[f"drift_{name}_per_mv"] = per_mv
    for tag, result in zip(tags, held):
        figures[f"drift_pullup_ohm_{tag}"] = result.pullup_ohm
        figures[f"drift_pulldown_ohm_{tag}"] = result.pulldown_ohm

    # judge the impedance after ZQ at the far point
    ohms = (rerun.pullup_ohm, rerun.pulldown_ohm, rerun.dq_termination_ohm)
    figures.update(drift_zq_rerun_pu_code=rerun.pu_code, drift_zq_rerun_pd_code=rerun.pd_code,
                   drift_zq_rerun_pullup_ohm=ohms[0], drift_zq_rerun_pulldown_ohm=ohms[1],
                   drift_zq_rerun_termination_ohm=ohms[2], drift_impedance_ohm_worst=worst_impedance(ohms))
    return figures


def characterise(header, cells, folder, pd_code, pu_code, log=print):
    """The drift table and its figures at the header's corner, with the ZQ codes held.

    Strobe probes, equaliser runs, impedance runs and the ZQ rerun go side by side on at
    most WORKERS threads, each running one ngspice deck at a time.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    points = conditions(header)
    own = points[0]
    far = far_condition(points)
    spent_before = spice.booked_cpu_s(folder)
    log("drift: conditions " + "; ".join(describe(point) for point in points)
        + f"; ZQ again at {describe(far)}; pu {pu_code}, pd {pd_code} held")

    # choose the equaliser's VREF code at the own point, held after it
    code = vref_code(header, cells, folder / "vref", log)
    log(f"drift: equaliser VREF code {code}")

    # start the ZQ rerun first, as the longest chain
    jobs = {"zq": partial(zq_rerun, header, cells, folder / f"zq_{condition_tag(far, own)}", far, log)}
    jobs.update(strobe_jobs(header, cells, folder, pd_code, DRIFT_CODES, points, PROBE_STEP_PS, log))
    for point in points:
        tag = condition_tag(point, own)
        jobs["ctle", point] = partial(ctle_at, header, cells, folder / f"ctle_{tag}", code, point, log)
        jobs["impedance", point] = partial(impedance_at, header, cells, folder / f"impedance_{tag}",
                                           pu_code, pd_code, point, log)
    started = time.monotonic()
    found = side_by_side(jobs)
    log(f"drift: runs took {time.monotonic() - started:.0f} s")

    held = [found["impedance", point] for point in points]
    table = build_table(DRIFT_CODES, [found["strobe", point] for point in points],
                        [found["ctle", point] for point in points],
                        [result.dq_termination_ohm for result in held])
    figures = drift_figures(table, held, found["zq"])
    figures.update(drift_pu_code=pu_code, drift_pd_code=pd_code, drift_vref_code=code,
                   drift_zq_rerun_temp_c=far[0], drift_zq_rerun_vdd=far[1],
                   drift_cpu_s=spice.booked_cpu_s(folder) - spent_before)
    return table, figures


# Command line

def model_codes(model_path, header, folder):
    """ZQ codes of the logic's ZQ loop on the model file's own ZQ tables, after checking its corner."""
    model_path = Path(model_path)
    if not model_path.is_file():
        raise DriftError(f"no model file {model_path}")
    try:
        data = json.loads(model_path.read_text())
    except json.JSONDecodeError as error:
        raise DriftError(f"{model_path}: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("zq"), dict) or "corner_params" not in data:
        raise DriftError(f"{model_path}: no zq tables or corner_params")
    params = common.header_params(header)
    for name in HELD_PARAMS:
        if name in params and abs(float(data["corner_params"].get(name, math.nan)) - params[name]) > 1e-9:
            raise DriftError(f"{model_path} has {name} {data['corner_params'].get(name)}, the header {params[name]}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    zq_path = folder / "model_zq.json"
    model.LinkModel.for_zq(data["zq"], data["corner_params"]).to_json(zq_path)
    return zq_codes(zq_path, folder / "logic_zq")


def add_table(model_path, table, generated_by):
    """Write the drift table into a model file under "drift", leaving the rest as it was."""
    model_path = Path(model_path)
    data = json.loads(model_path.read_text())
    data["drift"] = dict(table, generated_by=generated_by)
    model_path.write_text(json.dumps(data) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Strobe, equaliser and termination drift at one corner.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--model", type=Path, help="model file whose ZQ tables give the codes and "
                        "that takes the drift table")
    parser.add_argument("--folder", type=Path)
    args = parser.parse_args(argv)
    folder = args.folder or spice.ROOT / "build" / "drift" / args.corner

    def log(text):
        print(text, flush=True)

    header, cells = spice.header_text(args.corner), spice.cells_text()
    source = args.model or DATA / f"model_{args.corner}.json"
    log(f"drift: corner {args.corner}, run in {folder}, ZQ codes from {source}")
    try:
        pu_code, pd_code = model_codes(source, header, folder / "codes")
        log(f"drift: ZQ codes pu {pu_code}, pd {pd_code}")
        table, figures = characterise(header, cells, folder, pd_code, pu_code, log=log)
    except (spice.SpiceError, RuntimeError, ValueError) as error:
        log(f"drift: failed: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    if args.model:
        add_table(args.model, table, f"python3 -m dqslice.drift --corner {args.corner} --model {args.model}")
        log(f"drift: wrote the drift table into {args.model}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
