import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import extract

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
MODEL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model", "rcp_model.sv")
COMPARATOR = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model", "rcp_cmp_model.sv")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_parameters_known_answer():
    found = extract.parameters(read_case("cell_extract_ok.log"))
    assert found["R_CELL"] == pytest.approx(4000, rel=1e-4)
    assert found["V_DROP"] == pytest.approx(0.12, abs=1e-4)
    assert found["C_DRIVE"] == pytest.approx(0.5e-12, rel=1e-3)
    assert found["C_TOP"] == pytest.approx(4.5e-12, rel=1e-3)
    assert found["V_TP"] == pytest.approx(0.95)


def test_output_current_with_swapped_sign_fails():
    # the pin current printed positive, as from a source turned round
    text = read_case("cell_extract_ok.log").replace("iout_", "iold_")
    for index in range(len(extract.CELL_POINTS)):
        value = extract.read_figures(text, [f"iold_{index}"])[f"iold_{index}"]
        text += f"iout_{index} = {-value:.6e}\n"
    with pytest.raises(extract.ExtractError):
        extract.parameters(text)


def test_missing_point_fails():
    with pytest.raises(extract.ExtractError, match="iin_3"):
        extract.parameters(read_case("cell_extract_missing.log"))


def test_garbled_point_fails():
    with pytest.raises(extract.ExtractError, match="vsa_2"):
        extract.parameters(read_case("cell_extract_garbled.log"))


@pytest.mark.parametrize("text", ["x = nan\n", "x = inf\n", "x = 1\nx = 2\n", "y = 1\n", "x = \n"])
def test_read_figures_rejects(text):
    with pytest.raises(extract.ExtractError):
        extract.read_figures(text, ["x"])


def test_fit_output_gain_and_drop():
    vsa = np.array([2.2, 2.3, 2.4])
    iout = (2 * vsa - 4.2 - 0.1) / 5000
    resistance, drop = extract.fit_output(vsa, np.full(3, 4.2), iout)
    assert resistance == pytest.approx(5000, rel=1e-6)
    assert drop == pytest.approx(0.1, abs=1e-6)

    # the same currents read against a gain of 3 give 1.5 times the resistance
    assert extract.fit_output(vsa, np.full(3, 4.2), iout, gain=3)[0] == pytest.approx(7500, rel=1e-6)


def test_fit_loss_one_term():
    # loss that is all top-plate swing; an unconstrained fit would give a small negative C_DRIVE
    vsa = np.array([2.25, 2.45, 2.05, 2.35])
    vbat = np.array([4.2, 4.2, 3.8, 3.8])
    iout = np.array([50e-6, 150e-6, 60e-6, 190e-6])
    iin = 2 * iout + 5e6 * 4e-12 * (vbat - vsa) + np.array([0.5e-6, -0.5e-6, -0.5e-6, 0.5e-6])
    c_drive, c_top = extract.fit_loss(vsa, vbat, iin, iout)
    assert c_drive >= 0
    assert c_top == pytest.approx(4e-12, rel=0.05)


def test_negative_loss_fails():
    vsa = np.array([2.25, 2.45, 2.05])
    vbat = np.array([4.2, 4.2, 3.8])
    iout = np.array([50e-6, 150e-6, 60e-6])
    with pytest.raises(extract.ExtractError):
        extract.fit_loss(vsa, vbat, 1.5 * iout, iout)


def test_cell_deck_steps_and_windows():
    deck = extract.cell_deck("header.spice", "cells.spice")
    assert ".include header.spice" in deck and ".include cells.spice" in deck
    assert "set num_threads=1" in deck and ".option klu" in deck
    start, stop = extract.windows()[1]
    assert f"meas tran iout_1 avg i(vpin) from={start:.4g} to={stop:.4g}" in deck
    assert "pwl(0 2.25 2.4e-06 2.25 2.41e-06 2.35 " in deck


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_failed_measure_is_fatal(tmp_path):
    deck = "rc\nv1 a 0 1\nr1 a b 1k\nc1 b 0 1n\n.control\ntran 10n 1u\nmeas tran late avg v(b) from=2u to=3u\n.endc\n.end\n"
    with pytest.raises(extract.ExtractError):
        extract.run_ngspice(deck, str(tmp_path), "rc")


def run_model(folder, parameters, *arguments):
    extract.write_parameters(os.path.join(folder, "rcp_model_params.svh"), parameters, "test")
    binary = os.path.join(folder, "model.vvp")
    subprocess.run(["iverilog", "-g2012", "-I", folder, "-o", binary, MODEL, COMPARATOR], check=True)
    return subprocess.run(["vvp", "-n", binary, *arguments], capture_output=True, text=True)


LOSSLESS = {"R_CELL": 4000.0, "V_DROP": 0.1, "C_DRIVE": 0.0, "C_TOP": 0.0, "V_TP": 0.95}


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_model_lossless_doubler(tmp_path):
    # with the array far below its maximum-power point all of Isc goes in, and half comes out
    done = run_model(str(tmp_path), LOSSLESS, "+isc=1e-3", "+voc=3.94", "+vbat=4.2")
    assert done.returncode == 0, done.stdout
    figures = extract.read_figures(done.stdout, ["mode_gain", "ibat_ua", "vsa_v"])
    assert figures["mode_gain"] == 2
    assert figures["ibat_ua"] == pytest.approx(500, rel=0.01)

    # the peak of vsa gives 125 uA a cell through R_CELL and V_DROP, and the ripple lies below it
    peak = (4.2 + 0.1 + 4000 * 125e-6) / 2
    assert peak - 0.2 < figures["vsa_v"] < peak


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
@pytest.mark.parametrize("voc, gain", [(3.94, 2), (2.94, 3), (1.68, 5)])
def test_model_mode_choice(tmp_path, voc, gain):
    done = run_model(str(tmp_path), LOSSLESS, "+isc=0.5e-3", f"+voc={voc}", "+vbat=4.2")
    assert done.returncode == 0, done.stdout
    assert extract.read_figures(done.stdout, ["mode_gain"])["mode_gain"] == gain


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_model_without_conditions_fails(tmp_path):
    assert run_model(str(tmp_path), LOSSLESS, "+isc=1e-3").returncode != 0
