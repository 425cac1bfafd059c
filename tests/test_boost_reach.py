"""Reach at every boost code"""

from dataclasses import replace

import numpy as np
import pytest

from dqslice import boost_reach, logicbench, model, training


def unreferred(data):
    """The model file's read pulses as the equaliser's output gives them, before the gain."""
    pulses = model.Pulses(**data["pulses"])
    gain = data["ctle"]["dc_gain"]
    return replace(pulses, read_victim=(np.asarray(pulses.read_victim) * gain).tolist(),
                   read_aggressors=[(np.asarray(values) * gain).tolist() for values in pulses.read_aggressors],
                   read_gain=1.0)


def test_pulses_of_the_default_code_give_the_model_file_back():
    print("boost: the file's own pulses at code 2 keep its eye and margins")
    data = training.load(logicbench.DATA / "model_ss.json")
    link = boost_reach.boosted(data, unreferred(data), 2)
    original = model.LinkModel.from_json(logicbench.DATA / "model_ss.json")
    assert link.pda_eye().height == pytest.approx(original.pda_eye().height, rel=1e-9)
    assert link.best_margins() == pytest.approx(original.best_margins(), rel=1e-9)
    assert link.ctle["boost_code"] == 2


def test_other_pulses_move_the_eye_and_the_code_is_kept():
    print("boost: weaker pulses give a smaller eye, and the code is written")
    data = training.load(logicbench.DATA / "model_ss.json")
    pulses = unreferred(data)
    weaker = replace(pulses, read_victim=(np.asarray(pulses.read_victim) * 0.5).tolist())
    link = boost_reach.boosted(data, weaker, 0)
    assert link.pda_eye().height < 0.6 * model.LinkModel.from_json(logicbench.DATA / "model_ss.json").pda_eye().height
    assert link.ctle["boost_code"] == 0


def test_a_model_without_the_equaliser_fails():
    print("boost: a flat receiver's model file has no boost code to sweep")
    data = training.load(logicbench.DATA / "model_ss.json")
    data.pop("ctle")
    with pytest.raises(training.TrainingError, match="no read equaliser"):
        boost_reach.boosted(data, unreferred(training.load(logicbench.DATA / "model_ss.json")), 1)
