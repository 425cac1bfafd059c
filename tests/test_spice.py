"""ngspice log checks"""

import pytest

from dqslice import spice


def test_clean_log_passes():
    spice.check_log("Circuit: lane\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n")


@pytest.mark.parametrize("line", [
    "Error: incomplete or empty netlist",
    "doAnalyses: TRAN:  Timestep too small; time = 5.2e-10",
    "run simulation(s) aborted",
    "    Simulation interrupted due to error!",
    "meas tran tpd failed!",
])
def test_fatal_lines_raise(line):
    with pytest.raises(spice.SpiceError):
        spice.check_log("Circuit: lane\n" + line + "\n")


def test_figures_parse_and_garbage_is_skipped():
    figures = spice.parse_figures("tpd_ps = 5.49\nnot a figure\nx = nan\ncode = 12\n")
    assert figures == {"tpd_ps": 5.49, "code": 12.0}


def test_missing_ngspice_output_raises(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run("broken deck\nX1 a b nosuchcell\n.tran 1p 1n\n.end\n", tmp_path)
