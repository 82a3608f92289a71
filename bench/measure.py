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


def top_plate_over(table, start, stop, cells=4):
    """Largest excursion of a top plate above its cell's vout over the pump, within [start, stop]."""
    time = column(table, "time")
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError(f"no samples from {start:g} to {stop:g} s")
    worst = []
    for index in range(cells):
        vout = column(table, f"v(xtop.xpump.vout{index})")[inside]
        plates = [column(table, f"v(xtop.xpump.xcell{index}.{plate})")[inside] for plate in ("t1", "t2")]
        worst.append(float(np.max(np.maximum(*plates) - vout)))
    return max(worst)


# bench/whole.inc: one window from 5.55 to 15.55 us, decision by 16.5 us, pumping to 46 us
WHOLE = {"window": (5.55e-6, 15.55e-6), "decided_at": 20e-6, "average": (26e-6, 46e-6)}


def whole_circuit(table, supply):
    time = column(table, "time")
    start, stop = WHOLE["average"]
    at = WHOLE["decided_at"]
    decided = column(table, "v(decided)")
    mode1 = column(table, "v(mode1)")
    mode0 = column(table, "v(mode0)")
    gain = mode_gain(logic_level(time, decided, at, supply), logic_level(time, mode1, at, supply),
                     logic_level(time, mode0, at, supply))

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

    # the pin source points into the IP; a 50 ns average passes over the few-nanosecond pulses of
    # gate charge and keeps any path that conducts
    into_ip = cumulative(time, column(table, "i(vpin)"))
    return {
        "mode_gain": gain,
        "ibat_ua": 1e6 * average(time, ibat, start, stop),
        "ictl_ua": 1e6 * controller,
        "eff_pct": 100 * battery_power / array_power,
        "vsa_v": average(time, vsa, start, stop),
        "decided_edges": count_edges(time, decided, supply, time[0], time[-1]),
        "mode1_edges": count_edges(time, mode1, supply, time[0], time[-1]),
        "mode0_edges": count_edges(time, mode0, supply, time[0], time[-1]),
        "early_edges": sum(count_edges(time, signal, supply, time[0], WHOLE["window"][1])
                           for signal in (decided, mode1, mode0)),
        "irev_window_ua": 1e6 * largest_average(time, into_ip, 50e-9, *WHOLE["window"]),
        "top_over_v": top_plate_over(table, start, stop),
    } | trim_codes(table, supply, at)


def trim_codes(table, supply, at):
    """Codes of the three comparators' trim DACs at one instant, bit 4 the most significant."""
    time = column(table, "time")
    codes = {}
    for bank in ("hi", "lo", "ld"):
        bits = [logic_level(time, column(table, f"v(c_{bank}{bit})"), at, supply) for bit in range(5)]
        codes[f"code_{bank}"] = sum(value << bit for bit, value in enumerate(bits))
    codes["trim_codes"] = 1024 * codes["code_hi"] + 32 * codes["code_lo"] + codes["code_ld"]
    return codes


def count_edges(time, value, supply, start, stop):
    """Logic edges of a 1.8 V signal within [start, stop], with a hysteresis from 20% to 80%."""
    if stop <= start:
        raise MeasureError("empty interval for edges")
    inside = (time >= start) & (time <= stop)
    levels = value[inside]
    if levels.size < 2:
        raise MeasureError(f"no samples from {start:g} to {stop:g} s")
    high = levels[0] > 0.5 * supply
    edges = 0
    for level in levels[1:]:
        if high and level < 0.2 * supply:
            high = False
            edges += 1
        elif not high and level > 0.8 * supply:
            high = True
            edges += 1
    return edges


def count_falls(time, value, supply, start, stop):
    """Falling edges of a 1.8 V signal within [start, stop], with the hysteresis of count_edges."""
    if stop <= start:
        raise MeasureError("empty interval for edges")
    inside = (time >= start) & (time <= stop)
    levels = value[inside]
    if levels.size < 2:
        raise MeasureError(f"no samples from {start:g} to {stop:g} s")
    high = levels[0] > 0.5 * supply
    falls = 0
    for level in levels[1:]:
        if high and level < 0.2 * supply:
            high = False
            falls += 1
        elif not high and level > 0.8 * supply:
            high = True
    return falls


def charge_stop_run(table, supply):
    """Charge stop in the whole circuit (R5): the stops of the pump after the window, counted as
    falls of decided and given per 20 us, the battery current (positive into the battery) and the
    current that the battery loses, over the same average as the pump runs, and the top plates
    from the window's end on, where every restart would be a burst start."""
    time = column(table, "time")
    window_end = WHOLE["window"][1]
    if time[-1] <= window_end:
        raise MeasureError("the run ends inside the window")
    start, stop = WHOLE["average"]
    decided = column(table, "v(decided)")
    ibat = average(time, column(table, "i(vbatoc)"), start, stop)
    return {
        "stops_20us": count_falls(time, decided, supply, window_end, time[-1])
                      * 20e-6 / (time[-1] - window_end),
        "starts": count_edges(time, decided, supply, window_end, time[-1])
                  - count_falls(time, decided, supply, window_end, time[-1]),
        "ibat_ua": 1e6 * ibat,
        "ibat_loss_ua": -1e6 * ibat,
        "top_over_v": top_plate_over(table, window_end, time[-1]),
    }


def first_rise(time, value, supply, after=None):
    """Instant at which a 1.8 V signal first rises through half the supply, from low at the
    start of the run or at the instant after."""
    if after is not None:
        keep = time >= after
        time, value = time[keep], value[keep]
    above = np.nonzero(value > 0.5 * supply)[0]
    if above.size == 0:
        raise MeasureError("signal never rises")
    index = above[0]
    if index == 0:
        raise MeasureError("signal is high from the start")
    t0, t1 = time[index - 1], time[index]
    v0, v1 = value[index - 1], value[index]
    return float(t0 + (0.5 * supply - v0) * (t1 - t0) / (v1 - v0))


def cumulative(time, value):
    """Running trapezoidal integral of a waveform on the simulator's uneven steps."""
    return np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))


def largest_average(time, charge, width, start, stop):
    """Largest average current over any interval of the given width inside [start, stop], from a
    running charge; it passes over the short gate-charge pulses and keeps a path that conducts."""
    if stop - start < width:
        raise MeasureError("interval shorter than the averaging width")
    ends = (time >= start + width) & (time <= stop)
    if not ends.any():
        raise MeasureError(f"no samples from {start + width:g} to {stop:g} s")
    before = np.interp(time[ends] - width, time, charge)
    return float(np.max((charge[ends] - before) / width))


# array.inc and array_step.inc: array capacitor at vsa
C_IN = 470e-12

# after decided rises the clock gate releases park at the next falling clk edge, 100 ns or more
# later, so the switches alone act before this
UNPARK = 80e-9


def reverse_currents(table, start, stop, width=50e-9):
    """Largest currents from the battery pin into the IP and from the IP into vsa within
    [start, stop]: the raw peak at the battery pin and both averaged over the width."""
    time = column(table, "time")
    into_ip = column(table, "i(vpin)")
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError(f"no samples from {start:g} to {stop:g} s")
    # what leaves the IP at vsa is what charges C_IN beyond the array's own current
    to_vsa = C_IN * column(table, "v(vsa)") - cumulative(time, column(table, "i(varr)"))
    return {
        "ibat_rev_peak_ua": 1e6 * float(np.max(into_ip[inside])),
        "ibat_rev_avg_ua": 1e6 * largest_average(time, cumulative(time, into_ip), width, start, stop),
        "ivsa_rev_avg_ua": 1e6 * largest_average(time, to_vsa, width, start, stop),
    }


CELL_NODES = ("vin", "win", "wser", "t1", "t2", "vh", "gin", "gser", "gout")


def forward_bias(table, start, stop, cells=4):
    """Largest forward bias of each kind of well junction in the pump, over its cells, within
    [start, stop]; returns {kind: (volts, cell)}."""
    time = column(table, "time")
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError(f"no samples from {start:g} to {stop:g} s")

    def node(name):
        return column(table, f"v({name})")[inside]

    vsa = node("vsa")
    vbat = node("vbat")
    worst = {}
    for index in range(cells):
        cell = {name: node(f"xtop.xpump.xcell{index}.{name}") for name in CELL_NODES}
        vout = node(f"xtop.xpump.vout{index}")
        vprev = vsa if index == 0 else node(f"xtop.xpump.vout{index - 1}")
        bias = {
            "s_in": np.maximum(vsa, cell["vin"]) - cell["win"],
            "s_ser": np.maximum(vprev, cell["vin"]) - cell["wser"],
            "s_out": vout - vbat,
            "pair_p": np.maximum(cell["t1"], cell["t2"]) - vout,
            "pair_n": cell["vin"] - np.minimum(cell["t1"], cell["t2"]),
            "dnw": cell["vin"] - cell["vh"],
            "vh_well": np.max([vsa, vbat, cell["gin"], cell["gser"], cell["gout"]], axis=0) - cell["vh"],
        }
        for kind, values in bias.items():
            value = float(values.max())
            if kind not in worst or value > worst[kind][0]:
                worst[kind] = (value, index)
    return worst


def switch_junctions(worst):
    """Largest forward bias of the switch wells and the deep n-well. The pair drains are judged
    as top-plate excursions, and the wells on vh with their selector."""
    return max(value for kind, (value, _) in worst.items() if kind in ("s_in", "s_ser", "s_out", "dnw"))


def all_junctions(worst):
    """Largest forward bias of any junction kind that forward_bias reads."""
    if not worst:
        raise MeasureError("no junctions")
    return max(value for value, _ in worst.values())


def junction_figures(worst, label=""):
    """fb_KIND, fb_max and fb_all figures of a forward_bias result, named with an optional label."""
    suffix = f"_{label}" if label else ""
    figures = {f"fb_{kind}{suffix}_v": value for kind, (value, _) in worst.items()}
    figures[f"fb_max{suffix}_v"] = switch_junctions(worst)
    figures[f"fb_all{suffix}_v"] = all_junctions(worst)
    return figures


def trim_windows(table, supply):
    """Windows that end inside the trim or span the rise of ready: nothing may latch before ready."""
    time = column(table, "time")
    decided = column(table, "v(decided)")
    mode1 = column(table, "v(mode1)")
    mode0 = column(table, "v(mode0)")
    ready_at = first_rise(time, column(table, "v(ready)"), supply)
    early = sum(count_edges(time, signal, supply, time[0], ready_at) for signal in (decided, mode1, mode0))
    end = time[-1] - 0.1e-6
    return {
        "ready_us": 1e6 * ready_at,
        "edges_before_ready": early,
        "decided_edges": count_edges(time, decided, supply, time[0], time[-1]),
        "mode_gain": mode_gain(logic_level(time, decided, end, supply), logic_level(time, mode1, end, supply),
                               logic_level(time, mode0, end, supply)),
    } | reverse_currents(table, time[0], first_rise(time, decided, supply) + UNPARK)


# bench/two_windows.inc: windows from 5.55 to 15.55 us and from 24.05 to 34.05 us, run to 42 us
TWO_WINDOWS = {"first": (5.55e-6, 15.55e-6, 17.5e-6, 23.5e-6), "second": (24.05e-6, 34.05e-6, 36e-6, 41.9e-6)}


def two_windows(table, supply):
    """Mode, sample and battery current after each of two windows, the sequence edges, the peak
    current from the battery into the IP after the first pumping interval, and well forward bias."""
    time = column(table, "time")
    decided = column(table, "v(decided)")
    mode1 = column(table, "v(mode1)")
    mode0 = column(table, "v(mode0)")
    vkh = column(table, "v(xtop.xctrl.vkh)")
    # the pin source points into the IP, so charging current is negative
    charge = -column(table, "i(vpin)")
    figures = {}
    for name, (_, window_end, pump_start, pump_stop) in TWO_WINDOWS.items():
        figures[f"gain_{name}"] = mode_gain(logic_level(time, decided, pump_stop, supply),
                                            logic_level(time, mode1, pump_stop, supply),
                                            logic_level(time, mode0, pump_stop, supply))
        figures[f"vkh_{name}_v"] = float(np.interp(window_end, time, vkh))
        figures[f"ibat_{name}_ua"] = 1e6 * average(time, charge, pump_start, pump_stop)
    figures["decided_edges"] = count_edges(time, decided, supply, time[0], time[-1])
    figures["mode1_edges"] = count_edges(time, mode1, supply, time[0], time[-1])
    figures["mode0_edges"] = count_edges(time, mode0, supply, time[0], time[-1])
    second_start = TWO_WINDOWS["second"][0]
    decision = first_rise(time, decided, supply, after=TWO_WINDOWS["second"][1])
    figures.update(reverse_currents(table, second_start, decision + UNPARK))
    for label, (start, stop) in (("window", (second_start, decision)), ("run", (3e-6, time[-1]))):
        figures.update(junction_figures(forward_bias(table, start, stop), label))
    return figures


def one_window(table, supply):
    """Mode after a window that follows power-up and trim, and the forward bias of the pump's well
    junctions from the start of the window to the decision."""
    time = column(table, "time")
    start, stop = WHOLE["window"]
    end = time[-1] - 0.1e-6
    decided = column(table, "v(decided)")
    figures = {
        "mode_gain": mode_gain(logic_level(time, decided, end, supply),
                               logic_level(time, column(table, "v(mode1)"), end, supply),
                               logic_level(time, column(table, "v(mode0)"), end, supply)),
        "decided_edges": count_edges(time, decided, supply, time[0], time[-1]),
    }
    decision = first_rise(time, decided, supply, after=stop)
    figures.update(junction_figures(forward_bias(table, start, decision)))
    return figures


# bench/r4_whole.sp: vdd lost from 25.03 to 35.03 us while pumping, back in 1 us
BROWNOUT = (25e-6, 44e-6)


def brownout(table, supply):
    """Lowest top plate or vin of the four cells from the loss of vdd to the end of the run, and
    the largest forward bias of every junction kind over the same span."""
    start, stop = BROWNOUT
    time = column(table, "time")
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError(f"no samples from {start:g} to {stop:g} s")
    lowest = min(float(column(table, f"v(xtop.xpump.xcell{index}.{name})")[inside].min())
                 for index in range(4) for name in ("t1", "t2", "vin"))
    return {"low_v": lowest} | junction_figures(forward_bias(table, start, stop))


def crossings(time, value, supply, rising):
    """Instants at which a 1.8 V signal crosses half the supply, rising or falling, each counted
    once the level has gone on to 80% or 20%, the hysteresis of count_edges."""
    half = 0.5 * supply
    instants = []
    high = value[0] > half
    candidate = None
    for index in range(1, len(value)):
        v0, v1 = value[index - 1], value[index]
        if (v0 <= half < v1) or (v0 >= half > v1):
            if (v1 > v0) == rising:
                t0, t1 = time[index - 1], time[index]
                candidate = float(t0 + (half - v0) * (t1 - t0) / (v1 - v0))
        if not high and v1 > 0.8 * supply:
            high = True
            if rising:
                instants.append(candidate)
        elif high and v1 < 0.2 * supply:
            high = False
            if not rising:
                instants.append(candidate)
    return instants


# A stop that rises later than this after a window closes was set while the pump ran.
RAMP_READ = 1e-6


def stop_ramp(table, supply):
    """Charge stop with the battery raised in steps while pumping (bench/d5_ramp.sp): the battery
    at the end of the first window whose reading sets the stop, at the end of the window before it,
    the stops set while the pump ran, and whether the pump ran half-way through the interval
    before the window that set it."""
    time = column(table, "time")
    smp = column(table, "v(smp)")
    ends = crossings(time, smp, supply, rising=False)
    opens = crossings(time, smp, supply, rising=True)
    rises = crossings(time, column(table, "v(q_stop)"), supply, rising=True)
    battery = column(table, "v(batoc)")
    decided = column(table, "v(decided)")
    if len(ends) < 2:
        raise MeasureError(f"{len(ends)} windows closed, at least two needed")
    read, pumping = [], 0
    for rise in rises:
        before = [end for end in ends if end <= rise]
        if before and rise - before[-1] <= RAMP_READ:
            read.append(before[-1])
        else:
            pumping += 1
    if not read:
        raise MeasureError("no window reading set the stop")
    first = ends.index(read[0])
    if first == 0:
        raise MeasureError("the stop was set at the first window: the ramp starts above the threshold")
    opened = [instant for instant in opens if ends[first - 1] < instant < ends[first]]
    if not opened:
        raise MeasureError("no window opened between the last two readings")
    between = 0.5 * (ends[first - 1] + opened[0])
    return {
        "vstop_v": float(np.interp(ends[first], time, battery)),
        "vbelow_v": float(np.interp(ends[first - 1], time, battery)),
        "pumping_stop_edges": pumping,
        "pumped_before": logic_level(time, decided, between, supply),
    }


# bench/r6_light_drop.sp: the array current falls from 1 mA to 50 uA at 30 us, run to 100 us
LIGHT = {"drop": 30e-6, "before": (26e-6, 30e-6), "settle": 0.2e-6, "turn_off": 1e-6, "quiet": 10e-6}


def light_drop(table, supply):
    """Light drop while pumping (R6): the battery current before the drop, the delay from the drop
    to the fall of decided, the battery current (positive into the battery) averaged from just
    after that fall to the end of the run, where the pump should stay stopped, the charge that
    the battery gives in the first microsecond of it, as the switches turn off, and the current
    over the last 10 us of the run."""
    time = column(table, "time")
    decided = column(table, "v(decided)")
    ibat = column(table, "i(vbatoc)")
    drop = LIGHT["drop"]
    if logic_level(time, decided, drop, supply) != 1:
        raise MeasureError("the pump was not running when the light dropped")
    falls = crossings(time, decided, supply, rising=False)
    after = [instant for instant in falls if instant > drop]
    if not after:
        raise MeasureError("decided never fell after the light dropped")
    start = after[0] + LIGHT["settle"]
    if time[-1] - start < LIGHT["turn_off"] + LIGHT["quiet"]:
        raise MeasureError("less than 11 us of the run is left after the stop")
    return {
        "ibat_before_ua": 1e6 * average(time, ibat, *LIGHT["before"]),
        "stop_delay_us": 1e6 * (after[0] - drop),
        "ibat_stopped_ua": 1e6 * average(time, ibat, start, time[-1]),
        "qstop_pc": 1e12 * LIGHT["turn_off"] * average(time, ibat, after[0], after[0] + LIGHT["turn_off"]),
        "ibat_quiet_ua": 1e6 * average(time, ibat, time[-1] - LIGHT["quiet"], time[-1]),
        "decided_edges": count_edges(time, decided, supply, time[0], time[-1]),
    }


KINDS = {
    "whole": ("whole.txt", whole_circuit),
    "stop": ("whole.txt", charge_stop_run),
    "trimwin": ("trimwin.txt", trim_windows),
    "twowin": ("twowin.txt", two_windows),
    "window": ("window.txt", one_window),
    "brownout": ("brownout.txt", brownout),
    "ramp": ("ramp.txt", stop_ramp),
    "light": ("light.txt", light_drop),
}


def main(argv):
    if len(argv) != 2 or argv[1] not in KINDS:
        print(f"usage: measure.py {'|'.join(KINDS)}", file=sys.stderr)
        return 2
    filename, measure = KINDS[argv[1]]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        figures = measure(read_table(os.path.join(folder, filename)), supply)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
