import os
import subprocess
import sys

import numpy as np
import pytest

import measure

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench", "measure.py")


def test_average_uneven_steps():
    # a naive mean of the samples reads about 1.3 here
    time = np.concatenate((np.linspace(0, 0.5, 400, endpoint=False), np.linspace(0.5, 1.0, 20)))
    value = 1 + np.sin(2 * np.pi * time)
    assert measure.average(time, value, 0.0, 1.0) == pytest.approx(1.0, abs=0.01)


def test_average_partial_window():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 2.0, 0.0])
    assert measure.average(time, value, 1.0, 2.0) == pytest.approx(2.0)
    assert measure.average(time, value, 0.5, 1.5) == pytest.approx(1.75)


def test_average_outside_run_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.average(time, time, 0.5, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.average(time, time, 0.6, 0.6)


def test_logic_level():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.8, 0.9])
    assert measure.logic_level(time, value, 0.0, 1.8) == 0
    assert measure.logic_level(time, value, 1.0, 1.8) == 1
    with pytest.raises(measure.MeasureError):
        measure.logic_level(time, value, 2.0, 1.8)
    with pytest.raises(measure.MeasureError):
        measure.logic_level(time, value, 3.0, 1.8)


@pytest.mark.parametrize("decided, mode1, mode0, gain", [
    (1, 1, 1, 2), (1, 1, 0, 2), (1, 0, 1, 3), (1, 0, 0, 5), (0, 1, 1, 0), (0, 0, 0, 0)])
def test_mode_gain(decided, mode1, mode0, gain):
    assert measure.mode_gain(decided, mode1, mode0) == gain


def test_whole_circuit_case():
    table = measure.read_table(os.path.join(CASES, "whole_spm.txt"))
    figures = measure.whole_circuit(table, start=26e-6, stop=46e-6, at=20e-6, supply=1.8)
    assert figures["mode_gain"] == 3
    assert figures["ibat_ua"] == pytest.approx(300, rel=0.01)
    assert figures["ictl_ua"] == pytest.approx(10.5, rel=0.01)
    assert figures["eff_pct"] == pytest.approx(50.4, rel=0.01)
    assert figures["vsa_v"] == pytest.approx(2.5, rel=0.001)


def test_missing_column_fails():
    table = measure.read_table(os.path.join(CASES, "whole_spm.txt"))
    del table["i(vsense)"]
    with pytest.raises(measure.MeasureError):
        measure.whole_circuit(table, start=26e-6, stop=46e-6, at=20e-6, supply=1.8)


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, "whole_garbled.txt"))


def test_missing_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, "no_such_file.txt"))


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, SCRIPT, "whole"], env=environment, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    (tmp_path / "whole.txt").write_text(open(os.path.join(CASES, "whole_spm.txt")).read())
    result = run_script(str(tmp_path))
    assert result.returncode == 0
    assert "mode_gain = 3" in result.stdout
    assert "ibat_ua = 300" in result.stdout


def test_script_fails_without_data(tmp_path):
    result = run_script(str(tmp_path))
    assert result.returncode != 0
    assert "ibat_ua" not in result.stdout
