"""Block figures and the link model at one corner"""

import argparse
import json
import math
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import common, ctle, drift, impedance, logicbench, model, pulses, sampler, spice, strobe, training, zq

UI_PS = 125.0
DATA = spice.ROOT / "dqslice" / "data"
LOGIC_SEED = 1
PART_TRIES = 3          # draws tried for a judged strobe part at its trained delay code
# The judged part's offsets are scaled in every block but the duty-cycle corrector, whose own
# drawn offsets stay as they are. The receiver and the coarse line carry about 36 of the 38 ps²
# of the odd timing's spread, so a part at 3 sigma gets there through them, and offsets scaled
# 2.5 to 3 times in the corrector would move its trim steps away from the nominal table by
# more than a whole step over the trim's range.
PART_UNSCALED = ("dcc",)
LANE_BIT = 0


@dataclass
class Corner:
    """Everything the blocks bench finds at one corner."""

    figures: dict
    model_path: Path
    codes: common.Codes
    link: object = field(repr=False)


# characterisers by the run folder below the bench's own, whose ngspice CPU time is printed
CPU_GROUPS = ("zq", "strobe", "sampler", "ctle", "pulses", "impedance", "strobe_parts", "drift")


class Steps:
    """Progress and wall seconds of each step, printed as they finish."""

    def __init__(self, log):
        self.log = log
        self.seconds = {}

    def run(self, name, function, *args, **kwargs):
        self.log(f"blocks: {name}")
        before = time.monotonic()
        result = function(*args, **kwargs)
        self.seconds[name] = time.monotonic() - before
        self.log(f"blocks: {name} took {self.seconds[name]:.0f} s")
        return result


def characterise(header, cells, folder, log=print, model_only=False, mismatch=True, full_sweep=False,
                 drift_runs=None):
    """Block tables, model, logic bring-up and block figures at the corner of header.

    With mismatch off, no mismatch draws are run and only the nominal part is trained, which
    is all that the lane's nominal transistors need. The margin rows take the draws. Without
    the draws the strobe path is measured at sparse codes, unless full_sweep asks for the
    delay at every code (the delay step row) beside the sparse trim sweep. The drift runs at
    the other temperature and VDD go with the draws unless drift_runs says otherwise.

    blocks_cpu_s is the CPU time of the whole process when characterise returns, so it must
    be the first work of its process. The CPU time of each characteriser is the sum of its
    own ngspice runs.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = common.header_params(header)
    drift_runs = mismatch if drift_runs is None else drift_runs
    steps = Steps(log)
    figures = {}
    draws = {} if mismatch else {"seeds": ()}
    # a nominal-only run measures the strobe path at both ends of every coarse tap and every
    # fourth trim code, which is enough to train the nominal part but not the step rows
    if mismatch:
        sparse = {}
    elif full_sweep:
        sparse = {"sparse": False, "sparse_trim": True}
    else:
        sparse = {"sparse": True}

    # ZQ tables, then the logic's ZQ loop alone for the codes the other runs need
    zq_tables = steps.run("ZQ replica sweep" + (" and comparator seeds" if mismatch else ""), zq.sweep,
                          header, cells, folder / "zq", **draws)
    zq_model = model.LinkModel.for_zq(zq_tables, params)
    zq_path = folder / "model_zq.json"
    zq_model.to_json(zq_path)
    found = steps.run("ZQ loop on the model", logicbench.bringup, zq_path, folder / "logic_zq",
                      LOGIC_SEED, zq_only=True)
    pu_code, pd_code = found.pu_code, found.pd_code
    log(f"blocks: ZQ codes pu {pu_code}, pd {pd_code}")

    # transistor tables at those codes, side by side in their own folders
    with ThreadPoolExecutor(5) as pool:
        strobe_job = pool.submit(steps.run, "strobe delay at every code, duty trim and mismatch draws"
                                 if mismatch else "strobe delay at every code, sparse duty trim"
                                 if full_sweep else "strobe delay and duty trim, sparse",
                                 strobe.run, header, cells, folder / "strobe", pd_code,
                                 toggle_cycles=common.Timeline().toggle_cycles, **draws, **sparse)
        sampler_job = pool.submit(steps.run, "samplers and VREF DAC behind the equaliser", sampler.characterise,
                                  header, cells, folder / "sampler", pd_code, log=log, **draws)
        ctle_job = pool.submit(steps.run, "equaliser", equaliser, header, cells, folder / "ctle", log, **draws)
        pulse_job = pool.submit(steps.run, "pulse responses", pulses.extract, header, cells,
                                folder / "pulses", pu_code, pd_code)
        drift_job = pool.submit(steps.run, "drift runs at the other temperatures and VDD", drift.characterise,
                                header, cells, folder / "drift", pd_code, pu_code, log=log) if drift_runs else None
    (strobe_tables, strobe_details), sampler_tables, ctle_tables, pulse_set = (
        job.result() for job in (strobe_job, sampler_job, ctle_job, pulse_job))
    drift_table, drift_figures = drift_job.result() if drift_job else (None, {})
    figures.update(drift_figures)

    # the model, its read pulses referred to the pad by the equaliser's DC gain, and the
    # whole bring-up on it
    pulse_set = pulses.referred(pulse_set, ctle_tables.dc_gain)
    link = model.LinkModel(pulse_set, zq_tables, strobe_tables, sampler_tables, params,
                           ctle=dict(dc_gain=ctle_tables.dc_gain, noise_pad_mv_rms=ctle_tables.noise_pad_mv_rms,
                                     kick_mv=ctle_tables.kick_mv, boost_code=common.BOOST_DEFAULT),
                           drift=drift_table)
    figures.update({f"ctle_{name}": value for name, value in ctle_tables.figures().items()})
    model_path = folder / "model.json"
    link.to_json(model_path)
    if model_only:
        return Corner(figures, model_path, None, link)

    # bring-up of the nominal part, whose codes the lane takes, and of the strobe parts that
    # the margin rows judge, 3 sigma of the mismatch draws to each side
    bringup = steps.run("bring-up on the model", logicbench.bringup, model_path,
                        folder / "logic", LOGIC_SEED, report_checks=True)
    parts = {}
    if mismatch:
        for part in link.judged_parts():
            parts[part] = steps.run(f"bring-up of the {part:+g} sigma strobe part", logicbench.bringup,
                                    model_path, folder / f"logic_part{part:+g}", LOGIC_SEED,
                                    part_sigma=part, report_checks=True)
    part_flags = []
    check_failures = 0
    for name, found in [("nominal", bringup)] + [(f"{part:+g} sigma", found) for part, found in parts.items()]:
        if (found.pu_code, found.pd_code) != (pu_code, pd_code):
            raise RuntimeError(f"the {name} bring-up found pu {found.pu_code}, pd {found.pd_code}, "
                               f"against {pu_code}, {pd_code} from the ZQ loop alone")
        # a raised flag is printed and the codes are used as they stand, so the rows show it
        flags = sorted(flag for flag, value in found.flags.items() if value)
        if flags:
            log(f"blocks: the {name} bring-up raised {', '.join(flags)}")
        for failure in found.check_failures:
            log(f"blocks: the {name} bring-up's codes miss a check of the logic bench: {failure}")
        check_failures += len(found.check_failures)
        if found is bringup:
            figures["logic_flags_raised"] = len(flags)
        else:
            part_flags += flags
    figures["training_check_failures"] = check_failures
    codes = common.Codes(pu_code, pd_code, bringup.vref_codes[LANE_BIT], bringup.delay_code,
                         bringup.dcc_code)

    # impedance at the codes found, at exactly 0.25 V on the pad
    ohms = steps.run("impedance at the codes", impedance.measure, header, cells,
                     folder / "impedance", pu_code, pd_code)
    figures.update(pullup_ohm=ohms.pullup_ohm, pulldown_ohm=ohms.pulldown_ohm,
                   odt_ohm=ohms.odt_ohm, dq_termination_ohm=ohms.dq_termination_ohm)
    figures.update(pu_code=pu_code, pd_code=pd_code,
                   pu_code_to_bottom=pu_code, pu_code_to_top=127 - pu_code,
                   pd_code_to_bottom=pd_code, pd_code_to_top=127 - pd_code)

    # strobe delay line and duty trim
    trim = strobe.trim_figures(strobe_tables.dcc_even_ps, strobe_tables.dcc_odd_ps)
    if mismatch or full_sweep:
        figures["delay_step_ps"] = strobe_tables.step_ps
    if mismatch:
        figures["dcc_step_ps"] = trim["step_ps"]
    figures.update(delay_range_ps=strobe_tables.range_ps,
                   delay_range_ui=strobe_tables.range_ps / UI_PS,
                   strobe_duty_error_ps_worst=strobe_tables.duty_error_ps_worst,
                   strobe_drift_ps=strobe_tables.drift_ps,
                   dcc_range_ps=min(abs(trim["range_neg_ps"]), abs(trim["range_pos_ps"])),
                   dcc_code=bringup.dcc_code, delay_code=bringup.delay_code,
                   training_us_nominal=bringup.training_us, training_cycles=bringup.cycles,
                   training_us=bringup.training_us,
                   sampler_aperture_ps=sampler_tables.aperture_ps,
                   vref_step_mv_max=sampler_tables.vref_step_mv_max)
    for bit, code in enumerate(bringup.vref_codes):
        figures[f"vref_code_{bit}"] = code
    if mismatch:
        figures.update(zq_cmp_offset_mv_3sigma=zq_tables.cmp_offset_mv_3sigma,
                       sampler_offset_diff_mv_3sigma=sampler_tables.offset_diff_3sigma_mv,
                       strobe_part_sigma_pooled_ps=link.part_sigma_pooled_ps,
                       strobe_part_sigma_bound_ps=link.part_sigma_bound_ps,
                       part_flags_raised=len(part_flags))
        figures.update(judged(header, cells, folder, link, strobe_tables, strobe_details, pd_code,
                              parts, trim, steps))
        figures["training_us"] = max(figures["training_us"], bringup.training_us)
    for name, seconds in steps.seconds.items():
        log(f"blocks: {seconds:8.0f} s  {name}")
    figures.update(cpu_figures(folder))
    return Corner(figures, model_path, codes, link)


def equaliser(header, cells, folder, log=print, seeds=sampler.SEEDS):
    """The equaliser at the VREF code nearest a quarter of VDDQ, from the DAC's own taps.

    It runs beside the samplers rather than after them, so it reads the taps itself.
    """
    folder = Path(folder)
    vref_v, _ = ctle.vref_table(header, cells, folder / "vref", log)
    code = int(np.argmin(np.abs(vref_v - common.header_params(header)["vddq"] / 4)))
    return ctle.characterise(header, cells, folder, vref_v, code, seeds=seeds, log=log)


def cpu_figures(folder):
    """The process's CPU seconds, and the own CPU seconds of the ngspice runs of each characteriser.

    The process total is read once, at the end, with no other thread left running, so it
    counts no run of another bench. A run belongs to the characteriser whose folder it lies
    in, and the judged strobe parts' folders go together.
    """
    others = [thread.name for thread in threading.enumerate() if thread is not threading.current_thread()]
    if others:
        raise RuntimeError(f"threads {', '.join(others)} still run, so the process's CPU time is not the bench's")
    figures = {"blocks_cpu_s": spice.process_cpu_s()}
    top = Path(folder).resolve()
    spent = dict.fromkeys(CPU_GROUPS, 0.0)
    total = 0.0
    for path, _, cpu in spice.booked_runs(top):
        total += cpu
        first = path.relative_to(top).parts[0] if path != top else ""
        group = "strobe_parts" if first.startswith("strobe_part") else first
        if group in spent:
            spent[group] += cpu
    figures.update({f"blocks_{group}_cpu_s": cpu for group, cpu in spent.items()})
    figures["blocks_spice_cpu_s"] = total
    return figures


@dataclass
class RealisedPart:
    """A judged strobe part on transistors at its trained delay code."""

    seed: int
    first_scale: float
    first_dev_ps: float
    scale: float
    target_ps: float
    dev_ps: float           # at trim 0, less the nominal path at the same code
    trimmed: strobe.Draw    # at the trained trim


def realised_part(header, cells, folder, pd_code, link, strobe_tables, part, found, estimate, log=print):
    """The judged part at its trained delay code, a draw scaled onto the model's deviation there.

    The draw of largest deviation to the part's side (strobe.part_draws, the next one where a
    draw deviates the other way at this code) is first run at its first scale beside the
    nominal path, both at trim 0. Their difference sets the scale that moves the draw onto the
    model's deviation at that code, and the draw is run again at that scale, at trim 0 and at
    the trained trim.
    """
    folder = Path(folder)
    code = found.delay_code

    def run(name, seed, scale, trim):
        return strobe.scaled_draw(header, cells, folder / name, pd_code, code, trim, seed, scale,
                                  estimate=estimate, log=log, unscaled=PART_UNSCALED if seed else ())

    target = link.part_dev_ps(code, part)
    draws = strobe.part_draws(strobe_tables, 1 if part > 0 else -1, code)[:PART_TRIES]

    # the nominal path beside the first draw; a draw that deviates the other way at this code
    # gives way to the next
    nominal, first_dev = None, 0.0
    for tried, (seed, first_scale) in enumerate(draws):
        with ThreadPoolExecutor(2) as pool:
            nominal_job = pool.submit(run, "nominal", None, 1.0, 0) if nominal is None else None
            first_job = pool.submit(run, f"first{tried}", seed, first_scale, 0)
            nominal = nominal_job.result() if nominal_job else nominal
            first = first_job.result()
        first_dev = first.odd_ps - nominal.odd_ps
        if first_dev * target > 0:
            break
        log(f"blocks: {part:+g} sigma strobe part, seed {seed} deviates by {first_dev:+.2f} ps at code {code}, "
            f"against the model's {target:+.2f} ps")
    scale = strobe.rescaled(first_scale, target, first_dev)
    with ThreadPoolExecutor(2) as pool:
        zero_job = pool.submit(run, "scaled", seed, scale, 0)
        trimmed_job = pool.submit(run, "trimmed", seed, scale, found.dcc_code)
        at_zero, trimmed = zero_job.result(), trimmed_job.result()
    log(f"blocks: {part:+g} sigma strobe part, seed {seed} at code {code}: {first_dev:+.2f} ps at scale "
        f"{first_scale:.3f}, {at_zero.odd_ps - nominal.odd_ps:+.2f} ps at scale {scale:.3f} against the "
        f"model's {target:+.2f} ps, {trimmed.odd_ps:+.2f} ps left at trim {found.dcc_code}")
    return RealisedPart(seed, first_scale, first_dev, scale, target, at_zero.odd_ps - nominal.odd_ps, trimmed)


def judged(header, cells, folder, link, strobe_tables, strobe_details, pd_code, parts, trim, steps):
    """Margin, reach and training rows of the judged strobe parts, and their transistor check.

    Each judged part is realised on transistors at the delay code that the logic trained for
    it on the model, as a draw scaled onto the model's deviation there (realised_part), and
    run at the trim that the logic trained. Its odd timing left there must lie within a trim
    step and a delay step.
    """
    figures = {}
    points = {part: (found.vref_codes, found.delay_code, found.dcc_code) for part, found in parts.items()}
    margin_mv, margin_ui, by_part = link.judged_margins(points)
    figures.update(margin_mv=margin_mv, margin_ui=margin_ui,
                   training_us=max(found.training_us for found in parts.values()))
    if link.drift is not None:
        figures.update(untracked_margins(link, points))

    # transistor runs of the judged parts beside the model's reach
    with ThreadPoolExecutor(len(parts)) as pool:
        jobs = {part: pool.submit(steps.run, f"{part:+g} sigma strobe part at its trained codes", realised_part,
                                  header, cells, folder / f"strobe_part{part:+g}", pd_code, link, strobe_tables,
                                  part, found, strobe_details["estimate"], steps.log)
                for part, found in parts.items()}
        crossing_jobs = {part: pool.submit(steps.run, f"temperature crossing of the {part:+g} sigma strobe part",
                                           logicbench.crossing, folder / "model.json",
                                           folder / f"crossing_part{part:+g}", LOGIC_SEED, part_sigma=part)
                         for part in parts} if link.drift is not None else {}
        reach = steps.run("reach where the logic trains, at each loss", training.trained_reach,
                          folder / "model.json", folder / "reach", parallel=True, log=steps.log)
        figures.update(reach_db=reach.reach_db, reach_steps=len(reach.steps),
                       reach_best_point_db=steps.run("reach at the best point", link.reach_db))
        drawn = {part: job.result() for part, job in jobs.items()}
        crossed = {part: job.result() for part, job in crossing_jobs.items()}

    allowance = trim["step_ps"] + strobe_tables.step_ps
    for part, found in parts.items():
        name = "pos" if part > 0 else "neg"
        realised = drawn[part]
        figures.update({f"margin_mv_part_{name}": by_part[part][0], f"margin_ui_part_{name}": by_part[part][1],
                        f"delay_code_part_{name}": found.delay_code, f"dcc_code_part_{name}": found.dcc_code,
                        f"strobe_part_dev_ps_{name}": realised.target_ps,
                        f"strobe_part_realised_dev_ps_{name}": realised.dev_ps,
                        f"strobe_part_first_dev_ps_{name}": realised.first_dev_ps,
                        f"strobe_part_model_ps_{name}": link.duty_ps(found.delay_code, found.dcc_code, part),
                        f"strobe_part_trimmed_ps_{name}": realised.trimmed.odd_ps,
                        f"strobe_part_seed_{name}": realised.seed,
                        f"strobe_part_scale_{name}": realised.scale})
    worst = max(abs(realised.trimmed.odd_ps) for realised in drawn.values())
    figures.update(strobe_part_trimmed_ps_worst=worst, strobe_part_allowance_ps=allowance,
                   strobe_part_trim_margin_ps=allowance - worst)

    if crossed:
        figures.update(tracked_figures(link, crossed, steps.log))
        figures.update(landed(header, cells, folder, pd_code, link, strobe_tables, crossed, allowance, steps))

    # where the margin goes: the eye itself, the best point, and no receiver mismatch
    eye = link.pda_eye()
    best_mv, best_ui = link.best_margins()
    bound_mv, bound_ui = link.receiver_bound()
    figures.update(pda_eye_mv=eye.height * 1e3, pda_eye_ui=eye.width_ui,
                   margin_best_mv=best_mv, margin_best_ui=best_ui,
                   margin_bound_mv=bound_mv, margin_bound_ui=bound_ui)
    return figures


def crossing_ends(link):
    """Temperatures of the drift table at the corner's own VDD, other than the corner's own."""
    own_temp, own_vdd, _ = link.condition
    return sorted({row.temp_c for row in link.drift.conditions[1:]
                   if abs(row.vdd - own_vdd) < 1e-9 and row.temp_c != own_temp})


def untracked_margins(link, points):
    """Judged margins on the trained codes with the die at each end of the temperature range.

    Nothing follows the move here, neither an update nor a ZQ rerun, so these are the figures
    that tracking must improve on. The worse end is kept.
    """
    figures = {}
    worst = None
    for temp_c in crossing_ends(link):
        margin_mv, margin_ui, _ = link.drift_margins(points, temp_c, zq_rerun=False)
        tag = f"{temp_c:g}".replace("-", "m")
        figures.update({f"untracked_margin_mv_t{tag}": margin_mv, f"untracked_margin_ui_t{tag}": margin_ui})
        worst = (margin_mv, margin_ui) if worst is None else (min(worst[0], margin_mv), min(worst[1], margin_ui))
    figures.update(untracked_margin_mv=worst[0], untracked_margin_ui=worst[1])
    return figures


def tracked_figures(link, crossed, log=print):
    """Judged margins over a temperature crossing with an update after each step, and the updates' cost.

    Each step is judged twice on the model moved to its temperature, with the ZQ pair rerun
    as the timer does: on the codes that the previous update left, which is the drift between
    two updates, and on the codes of its own update. The worst of every step and part is kept.
    """
    worst_mv = worst_ui = math.inf
    cycles, lost, band_steps, misses = [], 0, 0, 0
    for part, crossing in crossed.items():
        for failure in crossing.check_failures:
            log(f"blocks: the {part:+g} sigma strobe part's crossing misses a check of the logic bench: {failure}")
        misses += len(crossing.check_failures)
        codes = (crossing.trained.vref_codes, crossing.trained.delay_code, crossing.trained.dcc_code)
        for step in crossing.steps:
            moved = link.moved(step.temp_c, step.vdd, zq_rerun=True)
            after = (step.vref_codes, step.delay_code, step.trim_code)
            for point in (codes, after):
                margin_mv, margin_ui, _ = moved.margins(*point, part_sigma=part)
                worst_mv, worst_ui = min(worst_mv, margin_mv), min(worst_ui, margin_ui)
            codes = after
            cycles.append(step.update_cycles)
            lost += int(step.track_lost)
            band_steps += int(step.band_step)
        if not crossing.steps:
            raise RuntimeError(f"the {part:+g} sigma strobe part's temperature crossing ran no update")
        last = crossing.steps[-1]
        log(f"blocks: {part:+g} sigma strobe part crossed to {last.temp_c:g} C in {len(crossing.steps)} updates, "
            f"delay {crossing.trained.delay_code} -> {last.delay_code}, trim {crossing.trained.dcc_code} -> "
            f"{last.trim_code}, slip {crossing.trained.slip} -> {last.slip}")
    if not cycles:
        raise RuntimeError("the temperature crossings ran no update")
    return dict(tracked_margin_mv=worst_mv, tracked_margin_ui=worst_ui,
                update_us_worst=max(cycles) * logicbench.WORD_CLOCK_NS / 1000,
                update_count=len(cycles), update_track_lost=lost, update_band_steps=band_steps,
                crossing_check_failures=misses)


def landed(header, cells, folder, pd_code, link, strobe_tables, crossed, allowance, steps):
    """The judged parts on transistors where the crossing's updates leave them, at its last temperature.

    Beside them the nominal path is probed at the codes the updates land on, at the corner's
    own point and at the last temperature, and the model's move there is compared with the
    transistors' own.
    """
    figures = {}
    ends = {part: crossing.steps[-1] for part, crossing in crossed.items()}
    temps = {step.temp_c for step in ends.values()}
    if len(temps) != 1:
        raise RuntimeError(f"the crossings end at different temperatures {sorted(temps)}")
    temp_c = temps.pop()
    far = drift.moved_header(header, temp_c=temp_c)
    landing = sorted({step.delay_code for step in ends.values()})

    # probe both ends of the line too, which place the far draws' code changes
    codes = sorted(set(landing) | {0, strobe.CODES - 1})
    with ThreadPoolExecutor(2) as pool:
        probes = {name: pool.submit(steps.run, f"strobe probe of the landing codes, {name}", strobe.probe,
                                    text, cells, folder / f"landing_probe_{name}", pd_code, codes=codes,
                                    max_step=drift.PROBE_STEP_PS, log=steps.log)
                  for name, text in (("own", header), ("far", far))}
        own, _ = probes["own"].result()
        moved, _ = probes["far"].result()
    estimate = strobe.estimate_from(moved)
    with ThreadPoolExecutor(len(ends)) as pool:
        parts = {part: pool.submit(steps.run, f"{part:+g} sigma strobe part where the updates leave it at "
                                   f"{temp_c:g} C", realised_part, far, cells, folder / f"strobe_landed{part:+g}",
                                   pd_code, link, strobe_tables, part,
                                   LandedCodes(step.delay_code, step.trim_code), estimate, steps.log)
                 for part, step in ends.items()}
        realised = {part: job.result() for part, job in parts.items()}

    figures.update(move_error(link, landing, temp_c, own, moved))

    for part, result in realised.items():
        name = "pos" if part > 0 else "neg"
        figures.update({f"landed_delay_code_part_{name}": ends[part].delay_code,
                        f"landed_dcc_code_part_{name}": ends[part].trim_code,
                        f"landed_trimmed_ps_{name}": result.trimmed.odd_ps})
    worst = max(abs(result.trimmed.odd_ps) for result in realised.values())
    figures.update(landed_trimmed_ps_worst=worst, landed_trim_margin_ps=allowance - worst)
    return figures


def move_error(link, codes, temp_c, own, moved):
    """The transistors' move of the strobe delay at each code, and the model's largest error.

    own and moved hold the probe's edges by code at the corner's own point and at temp_c. The
    error is the model's move less the transistors', of the delay and of the odd timing, and
    the one furthest from zero is kept with its sign.
    """
    figures, errors = {}, []
    for code in codes:
        d_delay, d_odd, _, _ = link.drift_at(code, temp_c)
        errors.append(d_delay - (moved[code].delay_ps - own[code].delay_ps))
        errors.append(d_odd - (moved[code].odd_ps - own[code].odd_ps))
        figures[f"landing_move_ps_c{code}"] = moved[code].delay_ps - own[code].delay_ps
    if not errors:
        raise RuntimeError("no landing code to compare the model's move at")
    figures["landing_model_error_ps"] = max(errors, key=abs)
    return figures


@dataclass
class LandedCodes:
    """Delay and trim of a part after its updates, in the form that realised_part reads."""

    delay_code: int
    dcc_code: int


def corner_inputs(corner_name):
    """Header, cells and run folder from signoff, or made here for a corner by name."""
    handed = spice.corner_from_env()
    if handed:
        header, cells = handed[0].read_text(), handed[1].read_text()
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        corner = os.environ.get("SIGNOFF_CORNER", "signoff")
    else:
        corner = corner_name
        header, cells = spice.header_text(corner), spice.cells_text()
        folder = None
    return corner, header, cells, folder


def print_figures(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block figures and the link model at one corner.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()),
                        help="corner when not run by signoff")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--model-only", action="store_true",
                        help="write the corner's model file into dqslice/data for the logic bench")
    args = parser.parse_args(argv)
    corner, header, cells, folder = corner_inputs(args.corner)
    folder = args.folder or folder or spice.ROOT / "build" / "blocks" / corner
    print(f"blocks: corner {corner}, run in {folder}", flush=True)
    try:
        result = characterise(header, cells, folder / "blocks", log=lambda text: print(text, flush=True),
                              model_only=args.model_only)
    except (spice.SpiceError, RuntimeError, ValueError) as error:
        print(f"blocks: failed: {error}", flush=True)
        return 1
    if args.model_only:
        DATA.mkdir(exist_ok=True)
        target = DATA / f"model_{corner}.json"
        data = json.loads(result.model_path.read_text())
        data["generated_by"] = f"python3 -m dqslice.blocks --corner {corner} --model-only"
        target.write_text(json.dumps(data) + "\n")
        print(f"blocks: wrote {target}", flush=True)
        return 0
    print_figures(result.figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
