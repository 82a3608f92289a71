import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {names[0]!r}, not time")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row: {error}")
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not a number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"column {name} missing")
    return table[name]


def average(time, value, start, stop):
    """Time average over [start, stop] of a waveform on the simulator's uneven steps."""
    if stop <= start:
        raise MeasureError("empty averaging window")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (stop - start))


def logic_level(time, value, at, supply):
    """Logic value of a 1.8 V signal at one instant; a level between 20% and 80% is an error."""
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"instant {at:g} s lies outside the run")
    level = float(np.interp(at, time, value))
    if level > 0.8 * supply:
        return 1
    if level < 0.2 * supply:
        return 0
    raise MeasureError(f"logic level {level:.3f} V at {at:g} s is undecided")


def mode_gain(decided, mode1, mode0):
    """Pump gain of the latched mode; 0 while no mode has been decided."""
    if not decided:
        return 0
    if mode1:
        return 2
    if mode0:
        return 3
    return 5


def whole_circuit(table, start, stop, at, supply):
    time = column(table, "time")
    decided = logic_level(time, column(table, "v(xtop.xctrl.decided)"), at, supply)
    mode1 = logic_level(time, column(table, "v(mode1)"), at, supply)
    mode0 = logic_level(time, column(table, "v(mode0)"), at, supply)

    ibat = column(table, "i(vbatoc)")
    iarray = column(table, "i(varr)")
    vbat = column(table, "v(vbat)")
    vsa = column(table, "v(vsa)")
    battery_power = average(time, vbat * ibat, start, stop)
    array_power = average(time, vsa * iarray, start, stop)
    if array_power <= 0:
        raise MeasureError("the array delivers no power")

    # supply current comes out of the source, so its branch current is negative
    controller = average(time, column(table, "i(vsense)"), start, stop) - average(
        time, column(table, "i(vvdd)"), start, stop)
    return {
        "mode_gain": mode_gain(decided, mode1, mode0),
        "ibat_ua": 1e6 * average(time, ibat, start, stop),
        "ictl_ua": 1e6 * controller,
        "eff_pct": 100 * battery_power / array_power,
        "vsa_v": average(time, vsa, start, stop),
    }


def main(argv):
    if len(argv) != 2 or argv[1] != "whole":
        print("usage: measure.py whole", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        table = read_table(os.path.join(folder, "whole.txt"))
        figures = whole_circuit(table, start=26e-6, stop=46e-6, at=20e-6, supply=supply)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
