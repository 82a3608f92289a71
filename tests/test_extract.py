import os
import re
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


LOSSLESS = {"R_CELL": 4000.0, "V_DROP": 0.1, "C_DRIVE": 0.0, "C_TOP": 0.0, "V_TP": 0.95,
            "R_SER": 4200.0, "V_DROP_SER": 0.06, "COMPLETED": 1.1, "V_ON": 0.9, "K_STEP": 0.13,
            "C_DRIVE_SPM": 0.0, "C_TOP_SPM": 0.0, "C_DRIVE_SM": 0.0, "C_TOP_SM": 0.0}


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


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
@pytest.mark.parametrize("gain", [2, 3, 5])
def test_model_forced_mode(tmp_path, gain):
    # at ratio 0.75 the comparators choose parallel mode; a forced mode overrides them
    done = run_model(str(tmp_path), LOSSLESS, "+isc=1e-3", "+voc=3.94", "+vbat=4.2", f"+gain={gain}")
    assert done.returncode == 0, done.stdout
    figures = extract.read_figures(done.stdout, ["mode_gain", "forced", "ibat_ua"])
    assert (figures["mode_gain"], figures["forced"]) == (gain, 1)
    assert figures["ibat_ua"] > 0


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_model_forced_mode_out_of_range_fails(tmp_path):
    assert run_model(str(tmp_path), LOSSLESS, "+isc=1e-3", "+voc=3.94", "+vbat=4.2", "+gain=4").returncode != 0


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_model_lossless_serial_on_its_ceiling(tmp_path):
    # lossless, all the array's current goes in and a fifth comes out; the array's Isc is far above
    # the ceiling at Voc, so vsa settles where the ceiling carries Isc / 5
    done = run_model(str(tmp_path), LOSSLESS, "+isc=0.25e-3", "+voc=1.68", "+vbat=4.2", "+gain=5")
    assert done.returncode == 0, done.stdout
    figures = extract.read_figures(done.stdout, ["ibat_ua", "iarray_ua", "vsa_v"])
    assert figures["ibat_ua"] == pytest.approx(figures["iarray_ua"] / 5, rel=0.01)
    # the ceiling at vsa just before an edge, half the sawtooth above its average: each edge takes five
    # times the output charge from the 470 pF and the two flying capacitors on vsa
    c_fly = 1 / (2 * 5e6 * LOSSLESS["R_CELL"])
    ripple = 5 * figures["ibat_ua"] * 1e-6 / 1e7 / (470e-12 + 2 * c_fly)
    vsa = figures["vsa_v"] + ripple / 2
    ceiling = 1e6 * LOSSLESS["COMPLETED"] / LOSSLESS["R_CELL"] * (vsa - LOSSLESS["V_ON"] - LOSSLESS["K_STEP"] * (4.2 - vsa) / 4)
    assert figures["ibat_ua"] == pytest.approx(ceiling, rel=0.02)


# the forced runs of serial-parallel and serial mode

CEILING = {"COMPLETED": 1.15, "V_ON": 0.9, "K_STEP": 0.13}
SERIES = {"R_SER": 4200.0, "V_DROP_SER": 0.06}
LOSSES = {3: (1.0e-12, 2.5e-12), 5: (2.4e-12, 0.5e-12)}


def chain_current(gain, vsa, vbat, r_cell=4000.0):
    """Output current of the pump in one mode under the laws of rcp_model."""
    chain, chains = extract.CHAIN[gain], extract.CHAINS[gain]
    linear = (gain * vsa - vbat - chain * SERIES["V_DROP_SER"]) / (chain * SERIES["R_SER"])
    step = (vbat - vsa) / chain
    ceiling = CEILING["COMPLETED"] / r_cell * (vsa - CEILING["V_ON"] - CEILING["K_STEP"] * step)
    return chains * max(0.0, min(linear, ceiling))


def mode_log(run, v_tp, knee_current=None):
    """A log of one forced run that follows the laws; knee_current replaces the last point's output,
    as a point in the soft knee would."""
    lines = []
    levels = extract.mode_levels(run, v_tp)
    for index, vsa in enumerate(levels):
        iout = chain_current(run.gain, vsa, run.vbat)
        if knee_current is not None and index == len(levels) - 1:
            iout = knee_current
        c_drive, c_top = LOSSES[run.gain]
        iin = run.gain * iout + 4 * 5e6 * (c_drive * vsa + c_top * (run.vbat - vsa) / extract.CHAIN[run.gain])
        lines += [f"vsa_{index} = {vsa:.6e}", f"vbat_{index} = {run.vbat:.6e}", f"iin_{index} = {iin:.6e}",
                  f"iout_{index} = {-iout:.6e}"]
    return "\n".join(lines) + "\n"


def test_enables_follow_the_logic():
    # the mode table as rtl/rcp_logic.sv assigns it, bit 3 first
    with open(os.path.join(os.path.dirname(MODEL), "..", "rtl", "rcp_logic.sv")) as handle:
        text = handle.read()
    for gain, (parallel, serial) in {2: (1, 0), 3: (0, 0), 5: (0, 1)}.items():
        level = {"decided": 1, "parallel": parallel, "serial": serial, "not_parallel": 1 - parallel, "not_serial": 1 - serial}
        for name, expected in zip(("en_in", "en_ser", "en_out"), extract.ENABLES[gain]):
            names = re.search(rf"assign\s+{name}\s*=\s*\{{([^}}]*)\}}", text)[1].split(",")
            bits = "".join(str(level[word.strip()]) for word in reversed(names))
            assert bits == expected, (gain, name)


def test_mode_deck_enables_and_levels():
    serial, spm_high = extract.MODE_RUNS[0], extract.MODE_RUNS[3]
    deck = extract.mode_deck("header.spice", "cells.spice", serial, 1.0)
    assert "xpump vsa_pump vbat_pump phase park on off off off on on on on off off off on rst_n" in deck
    assert "vbatoc batoc 0 4.2" in deck and "pwl(0 1.42 7e-06 1.42 7.01e-06 1.28 " in deck
    assert "meas tran iout_3 avg i(vpin) from=1.26e-05 to=1.3e-05" in deck and "tran 1n 1.3e-05 0 5n" in deck
    deck = extract.mode_deck("header.spice", "cells.spice", spm_high, 1.0)
    assert "park on off on off on on off on off on off on rst_n" in deck
    assert "pwl(0 1.9 3.5e-06 1.9 3.51e-06 1.75 " in deck


def test_fit_ceiling_known_answer():
    points = [(gain, vsa, vbat) for gain, vbat in ((5, 4.2), (5, 2.75), (3, 2.75)) for vsa in (1.1, 1.2, 1.3)]
    gains, vsa, vbat = zip(*points)
    iout = []
    for gain, v, b in points:
        step = (b - v) / extract.CHAIN[gain]
        iout.append(extract.CHAINS[gain] * 1.15 / 4000 * (v - 0.9 - 0.13 * step))
    completed, v_on, k_step = extract.fit_ceiling(vsa, vbat, iout, gains, 4000.0)
    assert (completed, v_on, k_step) == (pytest.approx(1.15), pytest.approx(0.9), pytest.approx(0.13))


def test_fit_ceiling_at_one_battery_fails():
    vsa = [1.1, 1.2, 1.3, 1.4]
    iout = [1.15 / 4000 * (v - 1.0) for v in vsa]
    with pytest.raises(extract.ExtractError, match="two batteries"):
        extract.fit_ceiling(vsa, [4.2] * 4, iout, [5] * 4, 4000.0)


def test_fit_loss_of_a_chain():
    vsa = np.array([1.1, 1.2, 1.3, 1.1, 1.2])
    vbat = np.array([4.2, 4.2, 4.2, 2.75, 2.75])
    iout = np.full(5, 40e-6)
    iin = 5 * iout + 4 * 5e6 * (2e-12 * vsa + 1e-12 * (vbat - vsa) / 4)
    c_drive, c_top = extract.fit_loss(vsa, vbat, iin, iout, gain=5, chain=4, cells=4)
    assert (c_drive, c_top) == (pytest.approx(2e-12), pytest.approx(1e-12))


def test_mode_parameters_known_answer():
    v_tp = 0.95
    texts = {run.name: mode_log(run, v_tp) for run in extract.MODE_RUNS}
    # a knee point far below the line is left out of the ceiling fit
    texts["serial_b42"] = mode_log(extract.MODE_RUNS[0], v_tp, knee_current=1e-6)
    found = extract.mode_parameters(texts, v_tp, 4000.0)
    for name, value in (CEILING | SERIES).items():
        assert found[name] == pytest.approx(value, rel=1e-3), name
    for gain, suffix in ((3, "SPM"), (5, "SM")):
        assert found[f"C_DRIVE_{suffix}"] == pytest.approx(LOSSES[gain][0], rel=1e-3)
        assert found[f"C_TOP_{suffix}"] == pytest.approx(LOSSES[gain][1], rel=1e-3)
    assert set(found) | set(LOSSLESS) == set(extract.PARAMETER_TEXT)


def test_mode_parameters_missing_or_garbled_fails():
    v_tp = 0.95
    texts = {run.name: mode_log(run, v_tp) for run in extract.MODE_RUNS}
    with pytest.raises(extract.ExtractError, match="spm_b42"):
        extract.mode_parameters({name: text for name, text in texts.items() if name != "spm_b42"}, v_tp, 4000.0)
    garbled = dict(texts, serial_b275=texts["serial_b275"].replace("iin_2 = ", "iin_2 = x"))
    with pytest.raises(extract.ExtractError, match="iin_2"):
        extract.mode_parameters(garbled, v_tp, 4000.0)


@pytest.mark.parametrize("word, value", [("0.25m", 0.25e-3), ("1m", 1e-3), ("2.94", 2.94), ("4.2V", 4.2),
                                         ("1meg", 1e6), ("5e-3", 5e-3), ("10u", 10e-6)])
def test_spice_number(word, value):
    assert extract.spice_number(word) == pytest.approx(value)


def test_deck_conditions(tmp_path):
    bench = os.path.join(os.path.dirname(MODEL), "..", "bench")
    assert extract.deck_conditions(os.path.join(bench, "pump_sm.sp")) == (pytest.approx(0.25e-3), 1.68, 4.2)
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param isc=0.5m voc=2.94\n.end\n")
    with pytest.raises(extract.ExtractError, match="vbat_v"):
        extract.deck_conditions(str(deck))
    deck.write_text("title\n.param isc=0.5x5 voc=2.94 vbat_v=4.2\n.end\n")
    with pytest.raises(extract.ExtractError, match="not a number"):
        extract.deck_conditions(str(deck))
