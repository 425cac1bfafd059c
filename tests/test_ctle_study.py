"""Read equaliser study on the model files"""

import json

import numpy as np
import pytest

from dqslice import ctle_study, model


def synthetic_data(gain_offsets=(1.0, -2.0)):
    """A model file's read tables with a smooth pulse of one UI, sampled every ps: an RC
    response with its edges blurred, so that it holds nothing above 16 GHz, as a pulse
    through the channel does."""
    t = np.arange(4000.0)
    step = np.where(t >= 200, 1 - np.exp(-(t - 200) / 60.0), 0.0)
    pulse = 0.1 * (step - np.concatenate([np.zeros(125), step[:-125]]))
    blur = np.exp(-0.5 * (np.arange(-100.0, 101.0) / 25.0) ** 2)
    pulse = np.convolve(pulse, blur / blur.sum(), mode="same")
    return {"corner_params": {"loss_db": model.CHANNEL_LOSS_DB},
            "pulses": {"dt_ps": 1.0, "read_victim": pulse.tolist(),
                       "read_aggressors": [(0.1 * pulse).tolist(), (0.05 * pulse).tolist()]},
            "sampler": {"offset_e_mv": [gain_offsets[0]] * 16, "offset_o_mv": [gain_offsets[1]] * 16,
                        "offset_diff_3sigma_mv": 12.0, "noise_mv_rms": 0.4}}


def test_boost_known_answer():
    candidate = ctle_study.Candidate("x", 2.0, 2.0, (4.0, 16.0))
    # |1 + 2j| / (|1 + 1j| |1 + 0.25j|) at 4 GHz
    assert candidate.boost_db() == pytest.approx(3.716, abs=0.005)
    assert abs(candidate.ratio(0.0)) == pytest.approx(1.0)
    # a zero leads: the phase at the zero is positive
    assert np.angle(candidate.ratio(1e9)) > 0


def test_candidate_refuses_a_bad_transfer():
    with pytest.raises(ctle_study.StudyError):
        ctle_study.Candidate("bad", 1.5, 2.0, (4.0, -16.0))
    with pytest.raises(ctle_study.StudyError):
        ctle_study.Candidate("bad", 0.0, 2.0, (4.0, 16.0))
    with pytest.raises(ctle_study.StudyError):
        ctle_study.Candidate("bad", 1.5, 2.0, (4.0,))


def test_equalised_keeps_dc_raises_the_cursor_and_divides_offsets():
    data = synthetic_data()
    candidate = ctle_study.Candidate("x", 2.0, 2.0, (4.0, 16.0))
    out = ctle_study.equalised(data, candidate)
    before, after = np.array(data["pulses"]["read_victim"]), np.array(out["pulses"]["read_victim"])
    assert after.sum() == pytest.approx(before.sum(), rel=0.01)
    assert after.max() > 1.1 * before.max()
    assert out["sampler"]["offset_e_mv"][0] == pytest.approx(0.5)
    assert out["sampler"]["offset_o_mv"][0] == pytest.approx(-1.0)
    assert out["sampler"]["offset_diff_3sigma_mv"] == pytest.approx(6.0)
    assert out["sampler"]["noise_mv_rms"] == ctle_study.NOISE_CAP_MV_RMS
    # the input is left as it was
    assert data["sampler"]["offset_e_mv"][0] == 1.0 and data["pulses"]["read_victim"] == before.tolist()


def test_equalised_refuses_a_file_without_read_tables():
    with pytest.raises(ctle_study.StudyError, match="no read pulses"):
        ctle_study.equalised({"corner_params": {}, "zq": {}}, ctle_study.FLAT)


def test_more_loss_lowers_the_pulse():
    data = synthetic_data()
    same = ctle_study.at_loss(data, model.CHANNEL_LOSS_DB)
    more = ctle_study.at_loss(data, model.CHANNEL_LOSS_DB + 3)
    victim = np.array(data["pulses"]["read_victim"])
    assert np.max(np.abs(np.array(same["pulses"]["read_victim"]) - victim)) < 0.01 * victim.max()
    assert max(more["pulses"]["read_victim"]) < 0.95 * victim.max()
    assert more["corner_params"]["loss_db"] == model.CHANNEL_LOSS_DB + 3


def test_candidate_names_are_unique():
    names = [candidate.name for candidate in ctle_study.candidates()]
    assert len(names) == len(set(names)) and names[0] == "none"


def test_flat_candidate_leaves_the_committed_model_as_it_was(tmp_path):
    print("study: the flat receiver through the study's steps keeps the ss model's eye")
    data = json.loads((ctle_study.DATA / "model_ss.json").read_text())
    before = tmp_path / "before.json"
    after = tmp_path / "after.json"
    before.write_text(json.dumps(data))
    after.write_text(json.dumps(ctle_study.equalised(data, ctle_study.FLAT)))
    eye_before = model.LinkModel.from_json(before).pda_eye()
    eye_after = model.LinkModel.from_json(after).pda_eye()
    print(f"  eye {eye_before.height * 1e3:.2f} mV before, {eye_after.height * 1e3:.2f} mV after")
    assert eye_after.height == pytest.approx(eye_before.height, abs=0.3e-3)
    boosted = ctle_study.Candidate("x", 2.0, 2.0, (4.0, 16.0))
    after.write_text(json.dumps(ctle_study.equalised(data, boosted)))
    assert model.LinkModel.from_json(after).pda_eye().height > 1.5 * eye_before.height
