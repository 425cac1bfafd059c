"""Spectral rescaling of the trace loss stays bounded"""

import numpy as np
import pytest

from dqslice import model


@pytest.fixture(scope="module")
def tt():
    return model.synthetic("tt")


def test_loss_ratio_holds_below_the_taper():
    low, high = model.RESCALE_CUTOFF_HZ
    frequency = np.linspace(1e8, low, 400)
    for target in (5.0, 8.0, 10.0, 12.0):
        ratio = np.abs(model.loss_ratio(model.CHANNEL_LOSS_DB, target)(frequency))
        print(f"7 dB to {target} dB: largest ratio {ratio.max():.3f}")
        assert np.all(np.isfinite(ratio))
        if target > model.CHANNEL_LOSS_DB:
            assert ratio.max() < 1.0


def test_more_loss_never_grows_the_pulse(tt):
    peaks = []
    for loss in (7.0, 8.0, 9.0, 10.0, 12.0):
        pulse = model.rescale(tt.victim, model.loss_ratio(tt.loss_db, loss))
        peaks.append(pulse.values.max())
    print("pulse peaks", [f"{peak * 1e3:.1f} mV" for peak in peaks])
    assert all(later < earlier for earlier, later in zip(peaks, peaks[1:]))


def test_eye_closes_steadily_with_loss(tt):
    heights = [tt.at_loss(loss).pda_eye().height for loss in (6.0, 7.0, 8.0, 9.0, 10.0)]
    print("eye heights", [f"{height * 1e3:.1f} mV" for height in heights])
    assert all(later < earlier for earlier, later in zip(heights, heights[1:]))
    assert heights[-1] > -0.2


def test_sharp_pulse_stays_bounded_at_more_loss():
    # a one-UI rectangle holds content far above the ladder's cut-off; the taper alone
    # rings by a few per cent on its edges
    values = np.zeros(8 * model.GRID)
    values[2 * model.GRID:3 * model.GRID] = 0.2
    pulse = model.Pulse(0.0, values)
    for loss in (8.0, 9.0, 10.0):
        rescaled = model.rescale(pulse, model.loss_ratio(model.CHANNEL_LOSS_DB, loss))
        print(f"{loss} dB: peak {rescaled.values.max() * 1e3:.1f} mV, "
              f"lowest {rescaled.values.min() * 1e3:.1f} mV")
        assert rescaled.values.max() < 0.25
        assert rescaled.values.min() > -0.05
