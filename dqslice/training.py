"""Margins where the logic trains"""

import json
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import logicbench, model

LOGIC_SEED = 1
# The bisection starts below the reach row's 9 dB and halves 8 dB five times, to 0.25 dB, in
# seven trainings of both judged parts (about 14 CPU s each); the row's figure is the last
# loss that passed, so it lies at most 0.25 dB below the edge.
REACH_LOW_DB = 8.0
REACH_HIGH_DB = 16.0
REACH_STEPS = 5


class TrainingError(RuntimeError):
    """A model that cannot be trained on: missing, garbled or without read tables."""


class BringupError(TrainingError):
    """The logic did not bring a judged part up on a sound model."""


@dataclass
class LossStep:
    loss_db: float
    passed: bool
    margin_mv: float = None
    margin_ui: float = None
    failure: str = ""
    check_failures: list = field(default_factory=list)


@dataclass
class Reach:
    reach_db: float
    steps: list = field(default_factory=list)


def load(source):
    """A model file's tables as a dict, from a dict or a path."""
    if isinstance(source, dict):
        return json.loads(json.dumps(source))
    path = Path(source)
    if not path.is_file():
        raise TrainingError(f"no model file {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TrainingError(f"{path} is not a model file: {error}") from None
    if not isinstance(data, dict):
        raise TrainingError(f"{path} is not a model file: no tables")
    return data


def filter_read_pulses(pulses, ratio):
    """Multiply the read victim and both aggressors by ratio(f in Hz), in place."""
    try:
        step = float(pulses["dt_ps"])
        victim = pulses["read_victim"]
        aggressors = pulses["read_aggressors"]
    except (KeyError, TypeError, ValueError) as error:
        raise TrainingError(f"the model has no usable read pulses ({error!r})") from None
    pulses["read_victim"] = model.scaled_in_frequency(victim, step, ratio).tolist()
    pulses["read_aggressors"] = [model.scaled_in_frequency(values, step, ratio).tolist()
                                 for values in aggressors]


def at_loss(data, loss_db):
    """The tables with the read pulses taken through the trace at loss_db at 4 GHz."""
    data = load(data)
    params = data.get("corner_params")
    if not isinstance(data.get("pulses"), dict) or not isinstance(params, dict):
        raise TrainingError("the model has no read pulses or corner_params")
    taken = float(params.get("loss_db", model.CHANNEL_LOSS_DB))
    filter_read_pulses(data["pulses"], model.loss_ratio(taken, loss_db))
    params["loss_db"] = float(loss_db)
    return data


def _bringups(path, folder, parts, parallel):
    # the margins are taken at the codes the logic trains to, so a check of the logic bench that
    # those codes miss is reported with them rather than failing the loss
    def one(part):
        return logicbench.bringup(path, folder / f"part{part:+g}", LOGIC_SEED, part_sigma=part, report_checks=True)

    if not parallel or len(parts) < 2:
        return {part: one(part) for part in parts}

    # Hide pytest from both runs at once, because run_case hides and restores it per run and
    # two runs doing that side by side could hand it back to the other's simulation
    pytest_name = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        with ThreadPoolExecutor(len(parts)) as pool:
            jobs = {part: pool.submit(one, part) for part in parts}
            return {part: job.result() for part, job in jobs.items()}
    finally:
        if pytest_name is not None:
            os.environ["PYTEST_CURRENT_TEST"] = pytest_name


def trained(data, folder, parallel=False):
    """Margins of the judged strobe parts where the logic trains them, and at the best point.

    Returns the worst trained margins, each part's codes and margins, the best-point margins
    and the peak-distortion eye. Raises BringupError when the logic does not bring a part up
    and TrainingError when the model itself is unusable.
    """
    data = load(data)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "model.json"
    path.write_text(json.dumps(data) + "\n")
    try:
        link = model.LinkModel.from_json(path)
        if not link.has_read:
            raise model.ModelError(f"{path} holds the ZQ tables only")
        logicbench.check_trim_tables(path)
    except (model.ModelError, logicbench.LogicBenchError) as error:
        raise TrainingError(str(error)) from None

    try:
        found = _bringups(path, folder, link.judged_parts(), parallel)
    except logicbench.LogicBenchError as error:
        raise BringupError(str(error)) from None
    points = {part: (run.vref_codes, run.delay_code, run.dcc_code) for part, run in found.items()}
    margin_mv, margin_ui, parts = link.judged_margins(points)
    best_mv, best_ui = link.best_margins()
    eye = link.pda_eye()
    return dict(margin_mv=margin_mv, margin_ui=margin_ui, best_mv=best_mv, best_ui=best_ui,
                eye_mv=eye.height * 1e3, eye_ui=eye.width_ui,
                parts={f"{part:+g}": dict(delay=run.delay_code, trim=run.dcc_code, vref=list(run.vref_codes),
                                          flags=sorted(flag for flag, value in run.flags.items() if value),
                                          check_failures=list(run.check_failures),
                                          margin_mv=parts[part][0], margin_ui=parts[part][1])
                       for part, run in found.items()})


def trained_reach(data, folder, low_db=REACH_LOW_DB, high_db=REACH_HIGH_DB, steps=REACH_STEPS,
                  parallel=False, log=None):
    """Largest trace loss at which both trained margins stay positive, by bisection.

    The logic trains the judged parts again at every loss, and a loss at which it does not
    bring a part up fails. Returns a Reach with the losses tried in order; its reach_db is
    high_db when even that loss passes and 0 when low_db fails.
    """
    data = load(data)
    at_loss(data, low_db)
    folder = Path(folder)
    tried = []

    def passes(loss):
        try:
            result = trained(at_loss(data, loss), folder / f"loss{loss:.3f}", parallel)
        except BringupError as error:
            tried.append(LossStep(float(loss), False, failure=str(error)))
        else:
            ok = min(result["margin_mv"], result["margin_ui"]) > 0
            misses = [f"{part} sigma part: {failure}" for part, found in result["parts"].items()
                      for failure in found.get("check_failures", [])]
            tried.append(LossStep(float(loss), ok, result["margin_mv"], result["margin_ui"], check_failures=misses))
        if log:
            log(format_step(tried[-1]))
        return tried[-1].passed

    return Reach(model.last_passing(passes, low_db, high_db, steps), tried)


def format_step(step):
    if step.failure:
        return f"  loss {step.loss_db:6.3f} dB  bring-up failed: {step.failure}"
    verdict = "pass" if step.passed else "fail"
    text = f"  loss {step.loss_db:6.3f} dB  {step.margin_mv:6.2f} mV {step.margin_ui:6.3f} UI  {verdict}"
    for miss in step.check_failures:
        text += f"\n      codes miss a check of the logic bench: {miss}"
    return text
