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
    figures = measure.whole_circuit(table, supply=1.8)
    assert figures["mode_gain"] == 3
    assert figures["ibat_ua"] == pytest.approx(300, rel=0.01)
    assert figures["ictl_ua"] == pytest.approx(10.5, rel=0.01)
    assert figures["eff_pct"] == pytest.approx(50.4, rel=0.01)
    assert figures["vsa_v"] == pytest.approx(2.5, rel=0.001)
    assert (figures["decided_edges"], figures["mode1_edges"], figures["mode0_edges"]) == (1, 0, 1)
    assert figures["early_edges"] == 0
    assert figures["irev_window_ua"] == pytest.approx(7, rel=0.01)
    assert figures["top_over_v"] == pytest.approx(0.25, abs=0.005)
    assert (figures["code_hi"], figures["code_lo"], figures["code_ld"]) == (22, 9, 15)
    assert figures["trim_codes"] == 22 * 1024 + 9 * 32 + 15


def test_trim_code_undecided_bit_fails():
    table = measure.read_table(os.path.join(CASES, "whole_spm.txt"))
    table["v(c_lo2)"] = np.full_like(table["time"], 0.9)
    with pytest.raises(measure.MeasureError):
        measure.whole_circuit(table, supply=1.8)


def test_whole_circuit_flags_a_flipping_register():
    table = measure.read_table(os.path.join(CASES, "whole_spm.txt"))
    time = table["time"]
    table["v(mode1)"] = np.where((time > 11e-6) & (time < 12e-6), 1.8, 0.0)
    figures = measure.whole_circuit(table, supply=1.8)
    assert figures["mode1_edges"] == 2
    assert figures["mode_gain"] == 3


@pytest.mark.parametrize("rise, early", [(3e-6, 1), (15.4e-6, 1), (15.6e-6, 0), (30e-6, 0)])
def test_register_loaded_before_the_strobe(rise, early):
    table = measure.read_table(os.path.join(CASES, "whole_spm.txt"))
    time = table["time"]
    table["v(mode0)"] = np.where(time > rise, 1.8, 0.0)
    figures = measure.whole_circuit(table, supply=1.8)
    assert figures["mode0_edges"] == 1
    assert figures["early_edges"] == early


def test_missing_column_fails():
    table = measure.read_table(os.path.join(CASES, "whole_spm.txt"))
    del table["i(vsense)"]
    with pytest.raises(measure.MeasureError):
        measure.whole_circuit(table, supply=1.8)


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


def test_count_edges_hysteresis():
    time = np.linspace(0, 10, 1001)
    # two full pulses, and a dip to 1.0 V that stays inside the hysteresis
    value = np.where((time > 2) & (time < 3), 1.8, 0.0) + np.where((time > 6) & (time < 8), 1.8, 0.0)
    value = np.where((time > 7) & (time < 7.2), 1.0, value)
    assert measure.count_edges(time, value, 1.8, 0, 10) == 4
    assert measure.count_edges(time, value, 1.8, 2.5, 10) == 3
    assert measure.count_edges(time, value, 1.8, 4, 5) == 0
    with pytest.raises(measure.MeasureError):
        measure.count_edges(time, value, 1.8, 11, 12)


def test_first_rise():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.first_rise(time, np.array([0.0, 0.0, 1.8, 1.8]), 1.8) == pytest.approx(1.5)
    with pytest.raises(measure.MeasureError):
        measure.first_rise(time, np.zeros(4), 1.8)
    with pytest.raises(measure.MeasureError):
        measure.first_rise(time, np.full(4, 1.8), 1.8)


def pump_nodes(time, worst_cell, kind, bias):
    """Pump nodes at a safe steady state, with one junction of one cell forward biased."""
    flat = np.ones_like(time)
    table = {"time": time, "v(vsa)": 2.5 * flat, "v(vbat)": 4.2 * flat}
    for index in range(4):
        cell = f"xtop.xpump.xcell{index}"
        table[f"v(xtop.xpump.vout{index})"] = 4.0 * flat
        for name, level in (("vin", 2.5), ("win", 2.6), ("wser", 4.1), ("t1", 3.0), ("t2", 3.0),
                            ("vh", 4.3), ("gin", 4.2), ("gser", 4.2), ("gout", 4.2)):
            table[f"v({cell}.{name})"] = level * flat
    pulse = -0.2 + (bias + 0.2) * np.exp(-((time - 0.5) / 0.05) ** 2)
    cell = f"xtop.xpump.xcell{worst_cell}"
    if kind == "pair_p":
        table[f"v({cell}.t2)"] = 4.0 + pulse
    elif kind == "dnw":
        table[f"v({cell}.vh)"] = 2.5 - pulse
    elif kind == "s_out":
        table[f"v(xtop.xpump.vout{worst_cell})"] = 4.2 + pulse
    return table


@pytest.mark.parametrize("worst_cell", [0, 3])
@pytest.mark.parametrize("kind", ["pair_p", "dnw", "s_out"])
def test_forward_bias_finds_cell_and_kind(worst_cell, kind):
    time = np.linspace(0, 1, 2001)
    worst = measure.forward_bias(pump_nodes(time, worst_cell, kind, 0.45), 0, 1)
    assert worst[kind][0] == pytest.approx(0.45, abs=1e-3)
    assert worst[kind][1] == worst_cell
    # every other junction stays reverse biased, except those that share the moved node: the
    # level-shifter wells on a sagging vh, and the next cell's series switch on a high vout
    coupled = {kind, {"dnw": "vh_well", "s_out": "s_ser"}.get(kind, kind)}
    if kind == "s_out" and worst_cell == 3:
        coupled = {kind}
    assert all(value < 0 for name, (value, _) in worst.items() if name not in coupled)
    # outside the pulse nothing is forward biased
    assert measure.forward_bias(pump_nodes(time, worst_cell, kind, 0.45), 0.8, 1)[kind][0] < 0


def test_forward_bias_two_cells_both_orders():
    time = np.linspace(0, 1, 2001)
    for small, large in ((1, 2), (2, 1)):
        table = pump_nodes(time, large, "pair_p", 0.3)
        table[f"v(xtop.xpump.xcell{small}.t1)"] = 4.1 + 0 * time
        value, cell = measure.forward_bias(table, 0, 1)["pair_p"]
        assert (cell, round(value, 3)) == (large, 0.3)


def test_forward_bias_missing_node():
    time = np.linspace(0, 1, 11)
    table = pump_nodes(time, 0, "dnw", 0.1)
    del table["v(xtop.xpump.xcell2.wser)"]
    with pytest.raises(measure.MeasureError):
        measure.forward_bias(table, 0, 1)


def test_largest_average_passes_short_pulses():
    time = np.linspace(0, 1e-6, 100001)
    # a 1 ns pulse of 2 mA (2 pC) and a 20 ns conduction of 1 mA later on
    current = np.where((time > 100e-9) & (time < 101e-9), 2e-3, 0.0)
    current += np.where((time > 500e-9) & (time < 520e-9), 1e-3, 0.0)
    charge = measure.cumulative(time, current)
    assert charge[-1] == pytest.approx(2e-12 + 20e-12, rel=1e-3)
    assert measure.largest_average(time, charge, 50e-9, 0, 1e-6) == pytest.approx(0.4e-3, rel=1e-2)
    assert measure.largest_average(time, charge, 50e-9, 0, 400e-9) == pytest.approx(40e-6, rel=1e-2)
    with pytest.raises(measure.MeasureError):
        measure.largest_average(time, charge, 50e-9, 0, 20e-9)


def test_reverse_currents_signs():
    time = np.linspace(0, 1e-6, 10001)
    flat = np.zeros_like(time)
    # 100 uA from the battery into the IP; vsa falls by 47 mV/us while the array gives 1 mA, so
    # the IP draws 1.022 mA from vsa and sends nothing back
    table = {"time": time, "i(vpin)": flat + 100e-6, "i(varr)": flat + 1e-3,
             "v(vsa)": 2.5 - 0.047e6 * time}
    figures = measure.reverse_currents(table, 0, 1e-6)
    assert figures["ibat_rev_avg_ua"] == pytest.approx(100, rel=1e-3)
    assert figures["ibat_rev_peak_ua"] == pytest.approx(100, rel=1e-3)
    assert figures["ivsa_rev_avg_ua"] == pytest.approx(-1022.09, rel=1e-4)
    # the array gives nothing while vsa rises by 2.13 V/us: 1 mA leaves the IP into vsa
    table["i(varr)"] = flat
    table["v(vsa)"] = 2.5 + 2.12766e6 * time
    assert measure.reverse_currents(table, 0, 1e-6)["ivsa_rev_avg_ua"] == pytest.approx(1000, rel=1e-3)
    del table["i(varr)"]
    with pytest.raises(measure.MeasureError):
        measure.reverse_currents(table, 0, 1e-6)


def test_switch_junctions_leave_out_pairs_and_vh_wells():
    worst = {"s_in": (0.1, 0), "dnw": (0.25, 3), "pair_n": (0.46, 2), "vh_well": (0.9, 1)}
    assert measure.switch_junctions(worst) == 0.25
    worst["s_out"] = (0.31, 2)
    assert measure.switch_junctions(worst) == 0.31


def test_all_junctions_takes_every_kind_in_both_orders():
    worst = {"s_in": (0.1, 0), "pair_n": (0.46, 2), "vh_well": (0.9, 1)}
    assert measure.all_junctions(worst) == 0.9
    worst["vh_well"] = (0.2, 1)
    assert measure.all_junctions(worst) == 0.46
    worst["pair_n"] = (-0.3, 2)
    assert measure.all_junctions(worst) == 0.2
    with pytest.raises(measure.MeasureError):
        measure.all_junctions({})


def test_junction_figures_names_and_worst():
    worst = {"s_in": (0.1, 0), "dnw": (0.25, 3), "pair_n": (0.46, 2)}
    figures = measure.junction_figures(worst, "window")
    assert figures["fb_pair_n_window_v"] == 0.46
    assert (figures["fb_max_window_v"], figures["fb_all_window_v"]) == (0.25, 0.46)
    assert measure.junction_figures(worst)["fb_s_in_v"] == 0.1


def test_charge_stop_run_without_stops():
    table = measure.read_table(os.path.join(CASES, "whole_spm.txt"))
    figures = measure.charge_stop_run(table, supply=1.8)
    assert figures["stops_20us"] == 0
    assert figures["starts"] == 1
    assert figures["ibat_ua"] == pytest.approx(300, rel=0.01)
    assert figures["ibat_loss_ua"] == pytest.approx(-300, rel=0.01)


def test_charge_stop_run_counts_stops():
    # decided high from 16 to 18 us and from 26 to 27 us: two stops in the 30.45 us after the window
    table = measure.read_table(os.path.join(CASES, "whole_spm.txt"))
    time = table["time"]
    table["v(decided)"] = np.where(((time > 16e-6) & (time < 18e-6)) | ((time > 26e-6) & (time < 27e-6)), 1.8, 0.0)
    figures = measure.charge_stop_run(table, supply=1.8)
    assert figures["stops_20us"] == pytest.approx(2 * 20 / 30.45, rel=1e-3)
    assert figures["starts"] == 2


def test_charge_stop_run_sign_of_a_loss():
    # 0.8 uA out of the battery reads as a loss of +0.8 uA, 2.5 uA into it as a loss of -2.5 uA
    table = measure.read_table(os.path.join(CASES, "whole_spm.txt"))
    for current, loss in ((-0.8e-6, 0.8), (2.5e-6, -2.5)):
        table["i(vbatoc)"] = np.full_like(table["time"], current)
        assert measure.charge_stop_run(table, supply=1.8)["ibat_loss_ua"] == pytest.approx(loss, rel=1e-6)


def test_charge_stop_run_fails_inside_the_window():
    table = measure.read_table(os.path.join(CASES, "whole_spm.txt"))
    keep = table["time"] < 12e-6
    short = {name: values[keep] for name, values in table.items()}
    with pytest.raises(measure.MeasureError):
        measure.charge_stop_run(short, supply=1.8)


def test_charge_stop_run_missing_column_fails():
    table = measure.read_table(os.path.join(CASES, "whole_spm.txt"))
    del table["v(decided)"]
    with pytest.raises(measure.MeasureError):
        measure.charge_stop_run(table, supply=1.8)


def test_count_falls():
    time = np.linspace(0, 10, 1001)
    value = np.where((time > 2) & (time < 3), 1.8, 0.0) + np.where((time > 6) & (time < 8), 1.8, 0.0)
    assert measure.count_falls(time, value, 1.8, 0, 10) == 2
    assert measure.count_falls(time, value, 1.8, 2.5, 7) == 1
    assert measure.count_falls(time, value, 1.8, 3.5, 5) == 0


def brownout_nodes(time, cell, node, low, at):
    table = pump_nodes(time, 0, "pair_p", -0.2)
    dip = np.exp(-((time - at) / 0.2e-6) ** 2)
    name = f"v(xtop.xpump.xcell{cell}.{node})"
    table[name] = table[name] + (low - table[name]) * dip
    return table


@pytest.mark.parametrize("cell,node", [(0, "t1"), (3, "vin"), (2, "t2")])
def test_brownout_lowest_node(cell, node):
    time = np.linspace(20e-6, 45e-6, 25001)
    figures = measure.brownout(brownout_nodes(time, cell, node, -0.42, 30e-6), 1.8)
    assert figures["low_v"] == pytest.approx(-0.42, abs=2e-3)
    # a dip before the loss of vdd is outside the span
    figures = measure.brownout(brownout_nodes(time, cell, node, -0.42, 22e-6), 1.8)
    assert figures["low_v"] == pytest.approx(2.5, abs=1e-3)


def test_brownout_two_dips_both_orders():
    time = np.linspace(20e-6, 45e-6, 25001)
    for first, second in ((-0.1, -0.35), (-0.35, -0.1)):
        table = brownout_nodes(time, 1, "t1", first, 28e-6)
        dip = np.exp(-((time - 40e-6) / 0.2e-6) ** 2)
        table["v(xtop.xpump.xcell2.t2)"] = 3.0 + (second - 3.0) * dip
        assert measure.brownout(table, 1.8)["low_v"] == pytest.approx(min(first, second), abs=2e-3)


def test_brownout_missing_node_fails():
    time = np.linspace(20e-6, 45e-6, 101)
    table = brownout_nodes(time, 0, "t1", -0.2, 30e-6)
    del table["v(xtop.xpump.xcell1.vin)"]
    with pytest.raises(measure.MeasureError):
        measure.brownout(table, 1.8)


# charge stop under a battery ramp (bench/d5_ramp.sp)

def ramp_table(stop_at, window_ends, step_mv=2.0, start_v=4.2135, stop_pumping_at=None):
    """Windows of 6 us that close at window_ends (s), the battery raised by step_mv 3 us after each
    window closes, the stop rising 200 ns after the window end with index stop_at (and once at
    stop_pumping_at while pumping), and decided high between windows until the stop."""
    time = np.arange(0.0, window_ends[-1] + 3e-6, 10e-9)
    smp = np.zeros_like(time)
    battery = np.full_like(time, start_v)
    stop = np.zeros_like(time)
    decided = np.zeros_like(time)
    for index, end in enumerate(window_ends):
        smp[(time > end - 6e-6) & (time < end)] = 1.8
        battery[time > end + 3e-6] += step_mv * 1e-3
        if index < len(window_ends) - 1:
            decided[(time > end + 0.4e-6) & (time < window_ends[index + 1] - 6e-6)] = 1.8
    if stop_at is not None:
        stop[time > window_ends[stop_at] + 0.2e-6] = 1.8
        decided[time > window_ends[stop_at]] = 0.0
    if stop_pumping_at is not None:
        stop[(time > stop_pumping_at) & (time < stop_pumping_at + 1e-6)] = 1.8
    return {"time": time, "v(smp)": smp, "v(q_stop)": stop, "v(batoc)": battery, "v(decided)": decided}


ENDS = [15.55e-6 + 12e-6 * k for k in range(8)]


def test_ramp_stop_at_known_window():
    figures = measure.stop_ramp(ramp_table(3, ENDS), 1.8)
    # three steps of 2 mV before the fourth window closes
    assert figures["vstop_v"] == pytest.approx(4.2195, abs=1e-6)
    assert figures["vbelow_v"] == pytest.approx(4.2175, abs=1e-6)
    assert figures["pumping_stop_edges"] == 0
    assert figures["pumped_before"] == 1


def test_ramp_stop_step_sign():
    # a falling battery reads its stop window lower than the window before
    figures = measure.stop_ramp(ramp_table(5, ENDS, step_mv=-1.0, start_v=4.23), 1.8)
    assert figures["vstop_v"] == pytest.approx(4.225, abs=1e-6)
    assert figures["vbelow_v"] == pytest.approx(4.226, abs=1e-6)


def test_ramp_stop_while_pumping_counted():
    table = ramp_table(4, ENDS, stop_pumping_at=ENDS[1] + 4e-6)
    figures = measure.stop_ramp(table, 1.8)
    assert figures["pumping_stop_edges"] == 1
    assert figures["vstop_v"] == pytest.approx(4.2135 + 0.008, abs=1e-6)


def test_ramp_stop_at_first_window_fails():
    with pytest.raises(measure.MeasureError, match="first window"):
        measure.stop_ramp(ramp_table(0, ENDS), 1.8)


def test_ramp_without_stop_or_windows_fails():
    with pytest.raises(measure.MeasureError, match="no window reading"):
        measure.stop_ramp(ramp_table(None, ENDS), 1.8)
    table = ramp_table(None, ENDS)
    table["v(smp)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError, match="windows closed"):
        measure.stop_ramp(table, 1.8)


def test_ramp_missing_column_fails():
    table = ramp_table(3, ENDS)
    del table["v(q_stop)"]
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.stop_ramp(table, 1.8)


def test_ramp_without_pumping_reads_zero():
    table = ramp_table(3, ENDS)
    table["v(decided)"] = np.zeros_like(table["time"])
    assert measure.stop_ramp(table, 1.8)["pumped_before"] == 0


# light drop while pumping (bench/r6_light_drop.sp)

def light_table(fall_at, before_ua=400.0, stopped_ua=-0.5, leak_ua=-90.0, turn_off_ua=-14.0):
    """Decided high from 16 to fall_at us (or to the end), the battery charged at before_ua until
    30 us, then losing leak_ua until the fall, turn_off_ua for 1 us after it and stopped_ua after
    that, to 100 us."""
    time = np.arange(0.0, 100e-6, 5e-9)
    decided = np.where(time > 16e-6, 1.8, 0.0)
    ibat = np.zeros_like(time)
    ibat[(time > 16e-6) & (time <= 30e-6)] = before_ua * 1e-6
    if fall_at is not None:
        decided[time > fall_at] = 0.0
        ibat[(time > 30e-6) & (time <= fall_at)] = leak_ua * 1e-6
        ibat[time > fall_at] = stopped_ua * 1e-6
        ibat[(time > fall_at) & (time <= fall_at + 1e-6)] = turn_off_ua * 1e-6
    else:
        ibat[time > 30e-6] = leak_ua * 1e-6
    return {"time": time, "v(decided)": decided, "i(vbatoc)": ibat}


def test_light_drop_known_answer():
    figures = measure.light_drop(light_table(33.5e-6), 1.8)
    assert figures["stop_delay_us"] == pytest.approx(3.5, abs=0.01)
    assert figures["ibat_before_ua"] == pytest.approx(400.0, rel=1e-3)
    # the losses before the stop stay out of the stopped average; the turn-off charge is in it
    expected = (-14.0 * 0.8 + -0.5 * (100.0 - 34.5)) / (100.0 - 33.7)
    assert figures["ibat_stopped_ua"] == pytest.approx(expected, abs=0.01)
    assert figures["qstop_pc"] == pytest.approx(-14.0, abs=0.05)
    assert figures["ibat_quiet_ua"] == pytest.approx(-0.5, abs=0.001)
    assert figures["decided_edges"] == 2


def test_light_drop_sign_of_stopped_current():
    figures = measure.light_drop(light_table(31e-6, stopped_ua=2.0, turn_off_ua=2.0), 1.8)
    assert figures["ibat_stopped_ua"] == pytest.approx(2.0, abs=0.01)
    assert figures["qstop_pc"] == pytest.approx(2.0, abs=0.1)


def test_light_drop_without_stop_fails():
    with pytest.raises(measure.MeasureError, match="never fell"):
        measure.light_drop(light_table(None), 1.8)


def test_light_drop_stop_too_late_or_before_drop_fails():
    with pytest.raises(measure.MeasureError, match="11 us"):
        measure.light_drop(light_table(90e-6), 1.8)
    with pytest.raises(measure.MeasureError, match="not running"):
        measure.light_drop(light_table(29e-6), 1.8)


def test_light_drop_missing_column_fails():
    table = light_table(33e-6)
    del table["i(vbatoc)"]
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.light_drop(table, 1.8)
