"""Read equaliser study on the model files"""

import json
import math

import numpy as np
import pytest

from dqslice import ctle_study, model

SS = ctle_study.CornerFigures("ss", 105.0, 1.345, 1.0)


def device_log(values=None, drop=None):
    """A DC run's log with the figures of the ss run, optionally changed or missing one."""
    figures = {}
    for fins, gm_id, gds_id in ((100, 7.306, 0.7429), (150, 9.303, 0.6232), (250, 11.94, 0.5449)):
        figures.update({f"gm_id_fins{fins}": gm_id, f"op_gm_id_fins{fins}": gm_id,
                        f"gds_id_fins{fins}": gds_id, f"op_gds_id_fins{fins}": gds_id,
                        f"id_ma_fins{fins}": 0.6, f"cgg_ff_fins{fins}": fins * 0.038})
    figures.update(values or {})
    figures.pop(drop, None)
    return "Note: DC run\n" + "".join(f"{name} = {value}\n" for name, value in figures.items())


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


def test_peak_gain_known_answer():
    assert ctle_study.Device(10.0, 0.0).peak_gain() == pytest.approx(1.2)
    assert ctle_study.Device(10.0, 1 / 0.12).peak_gain() == pytest.approx(0.6)
    assert ctle_study.Device(11.94, 0.5449).peak_gain() == pytest.approx(1.345, abs=0.001)


def test_device_figures_read_and_checked():
    devices = ctle_study.device_figures(device_log())
    assert devices[250] == ctle_study.Device(11.94, 0.5449, 9.5)
    assert devices[100].gm_id == pytest.approx(7.306)

    with pytest.raises(ctle_study.StudyError, match="printed no cgg_ff_fins100"):
        ctle_study.device_figures(device_log(drop="cgg_ff_fins100"))
    with pytest.raises(ctle_study.StudyError, match="printed no gds_id_fins150"):
        ctle_study.device_figures(device_log(drop="gds_id_fins150"))
    with pytest.raises(ctle_study.StudyError, match="operating point"):
        ctle_study.device_figures(device_log({"gm_id_fins250": 2 * 11.94}))
    with pytest.raises(ctle_study.StudyError, match="operating point"):
        ctle_study.device_figures(device_log({"op_gds_id_fins100": 0.7429 / 2}))
    with pytest.raises(ctle_study.StudyError, match="out of range"):
        ctle_study.device_figures(device_log({"gm_id_fins150": 0.6232, "op_gm_id_fins150": 0.6232,
                                              "gds_id_fins150": 9.303, "op_gds_id_fins150": 9.303}))
    with pytest.raises(ctle_study.StudyError, match="carry"):
        ctle_study.device_figures(device_log({"id_ma_fins250": 0.3}))
    with pytest.raises(ctle_study.StudyError):
        ctle_study.device_figures("gm_id_fins100 = \nError: no such vector\n")


def test_dc_run_at_ss(tmp_path):
    print("study: DC run of pmos_lvt at ss")
    devices = ctle_study.run_device("ss", tmp_path, print)
    gm = [devices[fins].gm_id for fins in ctle_study.FINS]
    # wider devices at the same current sit nearer weak inversion
    assert gm == sorted(gm) and gm[0] < gm[-1]
    assert 10 <= devices[ctle_study.STUDY_FINS].gm_id <= 15
    assert 1.15 <= devices[ctle_study.STUDY_FINS].peak_gain() <= 1.6
    # gate capacitance goes with the fin count, and the study's device stays under 15 fF
    assert devices[250].gate_ff / devices[100].gate_ff == pytest.approx(2.5, rel=0.15)
    assert devices[ctle_study.STUDY_FINS].gate_ff < 15


def test_dc_run_of_an_unknown_corner_fails(tmp_path):
    with pytest.raises(ctle_study.StudyError, match="no corner nokit"):
        ctle_study.run_device("nokit", tmp_path, print)


def test_stage_known_answer():
    stage = ctle_study.Stage(0.5, 2.0, 4.0, 16.0)
    assert abs(stage.transfer(0.0)) == pytest.approx(0.5)
    assert stage.peak_gain == pytest.approx(1.0)
    transfer = ctle_study.Transfer("x", (stage,), 1.0)
    # |1 + 2j| / (|1 + 1j| |1 + 0.25j|) at 4 GHz
    assert transfer.boost_db() == pytest.approx(3.716, abs=0.005)
    assert abs(transfer.ratio(0.0)) == pytest.approx(1.0)
    assert np.angle(transfer.ratio(1e9)) > 0
    two = ctle_study.Transfer("y", (stage, ctle_study.Stage(0.8, 2.0, 4.0, 16.0)), 1.0)
    assert two.gain == pytest.approx(0.4)
    assert two.boost_db() == pytest.approx(2 * 3.716, abs=0.01)


def test_stage_refuses_a_bad_transfer():
    with pytest.raises(ctle_study.StudyError):
        ctle_study.Stage(0.5, 2.0, 4.0, -16.0)
    with pytest.raises(ctle_study.StudyError):
        ctle_study.Stage(0.0, 2.0, 4.0, 16.0)
    with pytest.raises(ctle_study.StudyError):
        ctle_study.Stage(0.5, float("nan"), 4.0, 16.0)


def test_load_noise_known_answer():
    print("study: one stage's loads at G 0.6 and a peak gain of 1.345, 105 C, 80 fF")
    # kT/C on each of two 80 fF loads, raised by 1 + gm RL
    expected = math.sqrt(2 * 1.380649e-23 * 378.15 * 2.345 / 80e-15) * 1e3
    assert ctle_study.load_noise_mv(1.345, 105.0) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(0.553, abs=0.002)
    stage = ctle_study.Stage(0.6, 1.2, 1.2 * 1.345 / 0.6, 10.0)
    total = ctle_study.pad_noise_mv((stage,), 105.0)
    print(f"  {total:.3f} mV at the pad")
    assert total == pytest.approx(math.hypot(expected / 0.6, 1 / 0.6), rel=1e-6)
    assert total == pytest.approx(1.905, abs=0.01)


def test_later_stage_gain_carries_the_first_stage_noise():
    first = ctle_study.Stage(0.5, 1.0, 2.0, 10.0)
    flat = ctle_study.Stage(2.0, 5.0, 5.0, 1e6)
    assert ctle_study.shaped_power(first, (flat,)) == pytest.approx(4.0, rel=1e-3)
    own_first = ctle_study.load_noise_mv(first.peak_gain, 25.0)
    own_flat = ctle_study.load_noise_mv(flat.peak_gain, 25.0)
    expected = math.sqrt((4 * own_first ** 2 + own_flat ** 2) / 1.0 + 1.0)
    assert ctle_study.pad_noise_mv((first, flat), 25.0) == pytest.approx(expected, rel=1e-3)
    # a boosting second stage lifts the first stage's load noise above its DC gain squared
    boosting = ctle_study.Stage(1.0, 1.0, 2.0, 10.0)
    assert ctle_study.shaped_power(first, (boosting,)) > 1.5


def test_corner_spread_and_gain():
    tt = ctle_study.corner_figures("tt", ctle_study.Device(16.0, 0.576))
    ff = ctle_study.corner_figures("ff", ctle_study.Device(19.4, 0.679))
    ss = ctle_study.corner_figures("ss", ctle_study.Device(11.94, 0.5449))
    assert ss.spread == pytest.approx(1.0)
    assert tt.spread == pytest.approx(1.32)
    assert ff.spread == pytest.approx(1.32 / 0.72)
    assert tt.temp_c == 25.0 and ss.temp_c == 105.0
    with pytest.raises(ctle_study.StudyError):
        ctle_study.corner_figures("nokit", ctle_study.Device(10.0, 0.5))

    two = ctle_study.Candidate("t", ((1.2, 1.5), (1.5, 1.2)))
    at_ss, at_tt = two.at(ss, ss), two.at(tt, ss)
    assert at_ss.gain == pytest.approx(ss.peak_gain ** 2 / 1.8)
    assert at_tt.gain == pytest.approx(tt.peak_gain ** 2 / 1.8)
    assert at_tt.stages[0].zero_ghz == pytest.approx(1.2 * 1.32)
    assert at_tt.stages[1].pole_ghz == pytest.approx(1.8 * 1.32)
    assert at_ss.stages[1].load_pole_ghz == pytest.approx(10.0)
    assert at_tt.stages[0].load_pole_ghz == pytest.approx(13.2)

    plan = ctle_study.PLAN
    assert plan.at(ss, ss).gain == pytest.approx(0.85) and plan.at(ss, ss).noise_mv == 1.5
    assert plan.at(tt, ss).gain == pytest.approx(0.85 * (tt.peak_gain / ss.peak_gain) ** 2)
    assert plan.at(ss, ss).boost_db() == pytest.approx(5.75, abs=0.01)


def test_equalised_keeps_dc_raises_the_cursor_and_divides_offsets():
    data = synthetic_data()
    transfer = ctle_study.Transfer("x", (ctle_study.Stage(1.0, 2.0, 4.0, 16.0),
                                         ctle_study.Stage(2.0, 1e3, 1e3, 1e3)), 1.7)
    out = ctle_study.equalised(data, transfer)
    before, after = np.array(data["pulses"]["read_victim"]), np.array(out["pulses"]["read_victim"])
    assert after.sum() == pytest.approx(before.sum(), rel=0.01)
    assert after.max() > 1.1 * before.max()
    assert out["sampler"]["offset_e_mv"][0] == pytest.approx(0.5)
    assert out["sampler"]["offset_o_mv"][0] == pytest.approx(-1.0)
    assert out["sampler"]["offset_diff_3sigma_mv"] == pytest.approx(6.0)
    assert out["sampler"]["noise_mv_rms"] == 1.7
    assert data["sampler"]["offset_e_mv"][0] == 1.0 and data["pulses"]["read_victim"] == before.tolist()


def test_equalised_refuses_a_file_without_read_tables():
    with pytest.raises(ctle_study.StudyError, match="no read pulses"):
        ctle_study.equalised({"corner_params": {}, "zq": {}}, ctle_study.FLAT)


def test_candidates_are_few_and_unique():
    grid = ctle_study.candidates()
    names = [candidate.name for candidate in grid]
    assert len(names) == len(set(names)) and names[0] == "none" and len(names) <= 12
    assert ctle_study.PLAN in grid


def test_flat_candidate_leaves_a_flat_model_as_it_was(tmp_path):
    print("study: the flat receiver through the study's steps keeps a flat ss model's eye")
    data = json.loads(model.synthetic("ss").to_json(tmp_path / "flat.json").read_text())
    before = tmp_path / "before.json"
    after = tmp_path / "after.json"
    before.write_text(json.dumps(data))
    after.write_text(json.dumps(ctle_study.equalised(data, ctle_study.FLAT)))
    eye_before = model.LinkModel.from_json(before).pda_eye()
    eye_after = model.LinkModel.from_json(after).pda_eye()
    print(f"  eye {eye_before.height * 1e3:.2f} mV before, {eye_after.height * 1e3:.2f} mV after")
    assert eye_after.height == pytest.approx(eye_before.height, abs=0.3e-3)
    plan = ctle_study.PLAN.at(SS, SS)
    after.write_text(json.dumps(ctle_study.equalised(data, plan)))
    assert model.LinkModel.from_json(after).pda_eye().height > 1.5 * eye_before.height


def test_study_refuses_a_model_behind_the_equaliser():
    print("study: the committed model files hold the equaliser's pulses and are refused")
    data = json.loads((ctle_study.DATA / "model_ss.json").read_text())
    assert data.get("ctle")
    with pytest.raises(ctle_study.StudyError, match="already taken through"):
        ctle_study.equalised(data, ctle_study.PLAN.at(SS, SS))
