"""Eye folding for the plots"""

import numpy as np
import pytest

from dqslice import measure, plots


def test_fold_lines_bits_up():
    ui = measure.UI
    time = np.arange(0, 20 * ui, 1e-12)
    bits = [0, 1] * 8
    voltage = np.array([bits[min(int(t // ui) - 2, 15)] if t >= 2 * ui else 0.0 for t in time])
    grid, traces = plots.fold(time, voltage, 2 * ui, bits)
    centre = np.argmin(np.abs(grid - 62.5))
    assert len(traces) == 16
    assert np.allclose(traces[1::2, centre], 1.0) and np.allclose(traces[0::2, centre], 0.0)


def test_fold_outside_waveform_fails():
    time = np.linspace(0, 1e-10, 50)
    with pytest.raises(measure.MeasureError):
        plots.fold(time, np.zeros(50), 5e-9, [0, 1])
