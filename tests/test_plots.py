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


def test_training_trace_of_a_bringup(tmp_path):
    print("trace: every read of a bring-up on a synthetic model, and its plot")
    from dqslice import logicbench, model

    path = model.synthetic("tt").to_json(tmp_path / "model_tt.json")
    trace = tmp_path / "trace.json"
    found = logicbench.bringup(path, tmp_path / "run", seed=1, trace=trace)
    reads = plots.read_trace(trace)
    print(f"  {len(reads)} reads, delay {found.delay_code}")
    assert len(reads) > 256
    assert {read["burst"] for read in reads} == {0, 1}
    byte = [all(read["passes"]) for read in reads if read["burst"] == 0]
    assert any(byte) and not all(byte)

    # the trained codes pass at the end, and the trained delay passes wherever it was read
    at_delay = [all(read["passes"]) for read in reads
                if read["burst"] == 0 and read["delay_code"] == found.delay_code
                and read["vref_codes"] == found.vref_codes]
    assert at_delay and all(at_delay)
    output = tmp_path / "trace.png"
    plots.trace_plot(trace, output, "synthetic tt")
    assert output.stat().st_size > 1000


def test_garbled_training_traces_fail(tmp_path):
    print("trace: a missing file, no reads and a short read must fail")
    with pytest.raises(measure.MeasureError, match="no training trace"):
        plots.read_trace(tmp_path / "none.json")
    empty = tmp_path / "empty.json"
    empty.write_text("[]")
    with pytest.raises(measure.MeasureError, match="no training reads"):
        plots.read_trace(empty)
    short = tmp_path / "short.json"
    short.write_text('[{"vref_codes": [1, 2], "delay_code": 3, "burst": 0, "passes": [true]}]')
    with pytest.raises(measure.MeasureError, match="read 0"):
        plots.read_trace(short)


def test_contour_plot_gives_the_margins_of_each_part(tmp_path):
    print("contour: the plotted parts' margins are the model's at their trained points")
    from dqslice import logicbench, model

    link = model.synthetic("ss")
    path = link.to_json(tmp_path / "model_ss.json")
    output = tmp_path / "contour.png"
    worst = plots.contour_plot(path, output, tmp_path / "runs", "ss")
    assert set(worst) == {0.0, 3.0, -3.0} and output.stat().st_size > 1000
    found = logicbench.bringup(path, tmp_path / "check", 1, part_sigma=-3.0)
    assert worst[-3.0] == pytest.approx(link.margins(found.vref_codes, found.delay_code, found.dcc_code, -3.0)[:2])
