"""Margins and reach where the logic trains"""

import json
import threading

import pytest

from dqslice import logicbench, model, training

MODEL_SS = training.Path(logicbench.DATA) / "model_ss.json"


def best_point_bringup(calls):
    """A stand-in for the logic that trains each part to the model's own best point."""
    def bringup(path, folder, seed, zq_only=False, part_sigma=0.0, report_checks=False):
        calls.append((part_sigma, threading.current_thread().name, seed))
        assert report_checks
        link = model.LinkModel.from_json(path)
        vref, delay, trim = link.best_point(part_sigma)
        misses = ["delay: code 1 is in a run of 5, the longest is 9"] if part_sigma > 0 else []
        return logicbench.Bringup(40, 50, vref, delay, 1000, {"trim_limit": False}, 2.0, 0, trim, misses)
    return bringup


def test_reach_bisects_to_a_known_edge(monkeypatch):
    print("training: bisection on a stub whose margin closes at 9.3 dB")

    def fake(data, folder, parallel=False):
        loss = data["corner_params"]["loss_db"]
        return {"margin_mv": 9.3 - loss, "margin_ui": 0.1, "parts": {}}

    monkeypatch.setattr(training, "trained", fake)
    monkeypatch.setattr(training, "at_loss", lambda data, loss: {"corner_params": {"loss_db": loss}})
    reach = training.trained_reach({}, "/nonexistent", low_db=5.0, high_db=16.0, steps=7)
    print(f"  reach {reach.reach_db:.3f} dB over {len(reach.steps)} losses")
    assert 9.3 - 11.0 / 2 ** 7 <= reach.reach_db <= 9.3
    assert [step.loss_db for step in reach.steps[:4]] == [16.0, 5.0, 10.5, 7.75]
    assert len(reach.steps) == 9
    assert all(step.passed == (step.loss_db < 9.3) for step in reach.steps)
    assert reach.steps[0].margin_mv == pytest.approx(9.3 - 16.0)

    assert training.trained_reach({}, "/nonexistent", low_db=9.5, high_db=16.0).reach_db == 0.0
    assert training.trained_reach({}, "/nonexistent", low_db=1.0, high_db=9.0).reach_db == 9.0


def test_time_margin_alone_sets_the_reach(monkeypatch):
    def fake(data, folder, parallel=False):
        loss = data["corner_params"]["loss_db"]
        return {"margin_mv": 5.0, "margin_ui": (12.0 - loss) / 100, "parts": {}}

    monkeypatch.setattr(training, "trained", fake)
    monkeypatch.setattr(training, "at_loss", lambda data, loss: {"corner_params": {"loss_db": loss}})
    reach = training.trained_reach({}, "/nonexistent", low_db=5.0, high_db=16.0, steps=10)
    assert reach.reach_db == pytest.approx(12.0, abs=0.02)


def test_failed_bringup_counts_as_a_failed_loss(monkeypatch):
    print("training: a bring-up that fails above 8 dB ends the reach there, whatever the margins")

    def fake(data, folder, parallel=False):
        loss = data["corner_params"]["loss_db"]
        if loss > 8.0:
            raise training.BringupError("no bounded run")
        return {"margin_mv": 20.0, "margin_ui": 0.2, "parts": {}}

    monkeypatch.setattr(training, "trained", fake)
    monkeypatch.setattr(training, "at_loss", lambda data, loss: {"corner_params": {"loss_db": loss}})
    reach = training.trained_reach({}, "/nonexistent", low_db=5.0, high_db=16.0, steps=7)
    assert 8.0 - 11.0 / 2 ** 7 <= reach.reach_db <= 8.0
    failed = [step for step in reach.steps if not step.passed]
    assert failed and all(step.failure == "no bounded run" and step.margin_mv is None for step in failed)


def test_logic_failure_is_a_bringup_error(monkeypatch, tmp_path):
    def broken(*args, **kwargs):
        raise logicbench.LogicBenchError("trim_limit raised")

    monkeypatch.setattr(logicbench, "bringup", broken)
    with pytest.raises(training.BringupError, match="trim_limit"):
        training.trained(MODEL_SS, tmp_path)
    reach = training.trained_reach(MODEL_SS, tmp_path / "reach", steps=1)
    assert reach.reach_db == 0.0 and len(reach.steps) == 2 and not any(step.passed for step in reach.steps)


@pytest.mark.parametrize("parallel", [False, True])
def test_trained_at_the_best_point_gives_the_best_margins(monkeypatch, tmp_path, parallel):
    print(f"training: both parts trained to their best points, side by side {parallel}")
    calls = []
    monkeypatch.setattr(logicbench, "bringup", best_point_bringup(calls))
    result = training.trained(MODEL_SS, tmp_path, parallel=parallel)
    print(f"  trained {result['margin_mv']:.2f} mV {result['margin_ui']:.3f} UI, "
          f"best {result['best_mv']:.2f} mV {result['best_ui']:.3f} UI")
    assert result["margin_mv"] == pytest.approx(result["best_mv"])
    assert result["margin_ui"] == pytest.approx(result["best_ui"])
    assert sorted(part for part, _, _ in calls) == [-3.0, 3.0]
    assert all(seed == training.LOGIC_SEED for _, _, seed in calls)
    assert set(result["parts"]) == {"+3", "-3"}
    assert result["margin_mv"] == min(part["margin_mv"] for part in result["parts"].values())
    assert result["margin_ui"] == min(part["margin_ui"] for part in result["parts"].values())
    threads = {thread for _, thread, _ in calls}
    assert (len(threads) == 2) == parallel

    # a check that the trained codes miss is carried with them, and the margins still count
    assert result["parts"]["+3"]["check_failures"] == ["delay: code 1 is in a run of 5, the longest is 9"]
    assert result["parts"]["-3"]["check_failures"] == []


def test_more_loss_lowers_the_pulse():
    data = json.loads(MODEL_SS.read_text())
    taken = data["corner_params"].get("loss_db", model.CHANNEL_LOSS_DB)
    same = training.at_loss(data, taken)
    more = training.at_loss(data, taken + 3)
    victim = data["pulses"]["read_victim"]
    peak = max(victim)
    assert max(abs(a - b) for a, b in zip(same["pulses"]["read_victim"], victim)) < 0.01 * peak
    assert max(more["pulses"]["read_victim"]) < 0.95 * peak
    assert more["corner_params"]["loss_db"] == taken + 3
    assert data["pulses"]["read_victim"] is victim and data["corner_params"].get("loss_db", taken) == taken


def test_garbled_model_fails_plainly(monkeypatch, tmp_path):
    print("training: a truncated file, a file without pulses and a garbled sampler table")
    monkeypatch.setattr(logicbench, "bringup", best_point_bringup([]))
    text = MODEL_SS.read_text()
    truncated = tmp_path / "truncated.json"
    truncated.write_text(text[: len(text) // 2])
    with pytest.raises(training.TrainingError, match="not a model file") as caught:
        training.trained_reach(truncated, tmp_path / "a")
    assert not isinstance(caught.value, training.BringupError)
    with pytest.raises(training.TrainingError, match="no model file"):
        training.trained(tmp_path / "absent.json", tmp_path / "b")

    data = json.loads(text)
    without = dict(data)
    del without["pulses"]
    with pytest.raises(training.TrainingError, match="read pulses"):
        training.trained_reach(without, tmp_path / "c")
    with pytest.raises(training.TrainingError) as caught:
        training.trained(without, tmp_path / "d")
    assert not isinstance(caught.value, training.BringupError)

    garbled = json.loads(text)
    garbled["sampler"]["offset_e_mv"] = "none"
    with pytest.raises(training.TrainingError) as caught:
        training.trained_reach(garbled, tmp_path / "e", steps=1)
    assert not isinstance(caught.value, training.BringupError)
