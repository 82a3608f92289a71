import argparse
import csv
import fnmatch
import math
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import extract
import measure

CONFIGS = ["signoff/isslightpump.toml", "signoff/rcp_cell.toml"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
RECORDS_HEADER = ["voc_v", "isc_ma", "vbat_v", "ratio", "mode_gain", "ibat_ua", "iarray_ua", "vsa_v", "eff_pct"]
RATIO_HEADER = ["isc_ma", "vbat_v", "voc_v", "ratio", "forced", "mode_gain", "ibat_ua", "iarray_ua", "vsa_v", "eff_pct"]
GAINS = {2: "parallel", 3: "serial-parallel", 5: "serial"}
THRESHOLDS = (0.44, 0.66)
K = 0.8
# whole-circuit runs drawn over the model's ratio curves: the benches of the sign-off configuration,
# each required, and the crossings of make crossings-whole, each where it was run
WHOLE_BENCHES = ("pump_pm", "pump_spm", "pump_sm")
CROSSING_BENCHES = ("x_voc13_b275", "x_voc13_b42", "x_voc40_b275", "x_voc40_b42")
WHOLE_FIGURES = ["mode_gain", "ibat_ua", "eff_pct"]
CLOCK_PERIOD = 200e-9
SEQUENCE_BENCH, SEQUENCE_FILE = "pump_pm", "whole.txt"
COMMAND_SOURCES = {
    "model": "model, on parameters from the extracted rcp_cell",
    "logic": "RTL in Icarus",
    "flow": "OpenROAD flow",
    "r7_cold_trim_hot": "schematic, trim and threshold in two ngspice runs",
    "r7_hot_trim_cold": "schematic, trim and threshold in two ngspice runs",
}


class DatasheetError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise DatasheetError(f"cannot read {what} {path}: {error.strerror}")


# configuration

def read_config(path):
    try:
        config = tomllib.loads(read_text(path, "configuration"))
        includes = config.get("include", [])
        parts = [tomllib.loads(read_text(os.path.join(ROOT, include), "limits"))
                 for include in ([includes] if isinstance(includes, str) else includes)] + [config]
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}")

    kind = next((part["kind"] for part in parts if "kind" in part), None)
    corners = [corner for part in parts for corner in part.get("corner", [])]
    specs = [spec for part in parts for spec in part.get("spec", [])]
    benches = {bench["name"]: bench for part in parts for bench in part.get("bench", [])}
    layouts = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    if kind is None or not corners or not specs:
        raise DatasheetError(f"{path}: no kind, [[corner]] or [[spec]]")

    # mismatch samples run at the typical corners unless a row names its own
    everywhere = [corner["name"] for corner in corners]
    typical = [corner["name"] for corner in corners if corner.get("process") == "tt"]
    rows = []
    for spec in specs:
        try:
            bench, _ = spec["figure"].split(".", 1)
            rows.append({
                "name": spec["name"],
                "bench": bench,
                "about": spec.get("about") or spec["name"],
                "unit": spec.get("unit", ""),
                "corners": spec.get("corners") or (typical if spec.get("samples") else everywhere),
                "samples": spec.get("samples", 0),
                "stretch": spec.get("stretch", False),
            })
        except (KeyError, ValueError):
            raise DatasheetError(f"{path}: [[spec]] {spec.get('name', '?')} has no name or BENCH.FIGURE")
    return {
        "name": config.get("name") or os.path.splitext(os.path.basename(path))[0],
        "path": os.path.relpath(path, ROOT) if os.path.abspath(path).startswith(ROOT + os.sep) else path,
        "kind": kind,
        "corners": corners,
        "rows": rows,
        "benches": benches,
        "layouts": layouts,
    }


def subcircuits():
    """Subcircuits of design/ and the subcircuits that each one instantiates."""
    children = {}
    for name in sorted(os.listdir(os.path.join(ROOT, "design"))):
        if name.endswith(".spice"):
            text = read_text(os.path.join(ROOT, "design", name), "schematic")
            current = None
            for line in joined_lines(text):
                words = line.split()
                if words[0].lower() == ".subckt":
                    current = words[1]
                    children[current] = set()
                elif words[0].lower() == ".ends":
                    current = None
                elif current and words[0][0] in "xX":
                    children[current].add(words[-1])
    return children


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def deck_masters(path, seen=None):
    """Every subcircuit that a deck instantiates, through its own includes."""
    seen = set() if seen is None else seen
    if path in seen:
        return set()
    seen.add(path)
    masters = set()
    for line in joined_lines(read_text(path, "deck")):
        words = line.split()
        if words[0].lower() == ".include":
            include = words[1].strip("\"'").replace("$ROOT", ROOT)
            masters |= deck_masters(include if os.path.isabs(include) else os.path.join(ROOT, include), seen)
        elif words[0][0] in "xX" and "=" not in words[-1]:
            masters.add(words[-1])
    return masters


def holds(masters, cell, children):
    pending = list(masters)
    found = set()
    while pending:
        name = pending.pop()
        if name == cell:
            return True
        if name not in found:
            found.add(name)
            pending.extend(children.get(name, ()))
    return False


def bench_sources(config, children):
    """What each bench of a kind-models configuration simulates."""
    sources = {}
    for name, bench in config["benches"].items():
        if "deck" in bench:
            masters = deck_masters(os.path.join(ROOT, bench["deck"]))
            drawn = [cell for cell in config["layouts"] if holds(masters, cell, children)]
            sources[name] = "schematic" + "".join(f", extracted {cell}" for cell in drawn)
        elif name in COMMAND_SOURCES:
            sources[name] = COMMAND_SOURCES[name]
        else:
            raise DatasheetError(f"{config['path']}: no source is known for the command bench {name}")
    return sources


# signoff output

def read_values(path, corners=None):
    """Figures of values.csv, by row and then by the corner's name, as lists of (where, value, unit, netlist)."""
    text = read_text(path, "figures")
    table = list(csv.reader(text.splitlines()))
    if not table or table[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    if len(table) < 2:
        raise DatasheetError(f"{path}: no figures")
    values = {}
    for number, line in enumerate(table[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(line)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = line
        try:
            value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {value!r} is no number")
        if not math.isfinite(value) or not row or not where:
            raise DatasheetError(f"{path}:{number}: empty row name or place, or a value that is not finite")
        corner = where.split()[0]
        if corners is not None and corner not in corners:
            raise DatasheetError(f"{path}:{number}: corner {corner!r} is not one of {', '.join(corners)}")
        values.setdefault(row, {}).setdefault(corner, []).append((where, value, unit, netlist))
    return values


def read_status(path):
    """Limit and status of each row of table.md, by the row's words."""
    lines = [line.strip() for line in read_text(path, "table").splitlines() if line.strip()]
    if len(lines) < 3 or split_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: not a signoff spec table")
    status = {}
    for number, line in enumerate(lines[2:], 3):
        cells = split_cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(cells)} cells, not {len(TABLE_HEADER)}")
        status.setdefault(cells[0].replace(r"\|", "|"), []).append({"limit": cells[1], "status": cells[7]})
    return status


def split_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip() for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_pending(path):
    pending = []
    for line in read_text(path, "pending list").splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            pending.append((key, reason.strip()))
    return pending


def is_pending(pending, config, row):
    for key, _ in pending:
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec":
            continue
        names = (config, config.split("-")[0])
        if not any(fnmatch.fnmatchcase(name, parts[0]) for name in names):
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row, parts[2].split("/")[0]):
            return True
    return False


def read_records(path):
    lines = [line.split() for line in read_text(path, "model records").splitlines() if line.strip()]
    if not lines or lines[0] != RECORDS_HEADER:
        raise DatasheetError(f"{path}: header is not {' '.join(RECORDS_HEADER)}")
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no records")
    records = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(RECORDS_HEADER):
            raise DatasheetError(f"{path}:{number}: {' '.join(words[4:]) or 'short row'}")
        try:
            record = dict(zip(RECORDS_HEADER, map(float, words)))
        except ValueError:
            raise DatasheetError(f"{path}:{number}: unparsed row {' '.join(words)}")
        if not all(map(math.isfinite, record.values())):
            raise DatasheetError(f"{path}:{number}: value that is not finite")
        if int(record["mode_gain"]) not in GAINS or record["mode_gain"] != int(record["mode_gain"]):
            raise DatasheetError(f"{path}:{number}: gain {record['mode_gain']:g} is no mode")
        records.append(record)
    return records


def read_ratio(path):
    """The model over the ratio, each mode forced (forced 2, 3, 5) and chosen (forced 0), by panel."""
    lines = [line.split() for line in read_text(path, "model ratio table").splitlines() if line.strip()]
    if not lines or lines[0] != RATIO_HEADER:
        raise DatasheetError(f"{path}: header is not {' '.join(RATIO_HEADER)}")
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no rows")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(RATIO_HEADER):
            raise DatasheetError(f"{path}:{number}: {' '.join(words[5:]) or 'short row'}")
        try:
            row = dict(zip(RATIO_HEADER, map(float, words)))
        except ValueError:
            raise DatasheetError(f"{path}:{number}: unparsed row {' '.join(words)}")
        if not all(map(math.isfinite, row.values())):
            raise DatasheetError(f"{path}:{number}: value that is not finite")
        gain, forced = row["mode_gain"], row["forced"]
        if gain not in GAINS or forced not in (0, *GAINS) or forced and forced != gain:
            raise DatasheetError(f"{path}:{number}: gain {gain:g} with forced {forced:g}")
        if abs(row["ratio"] - K * row["voc_v"] / row["vbat_v"]) > 0.002:
            raise DatasheetError(f"{path}:{number}: ratio {row['ratio']:g} is not {K} Voc / Vbat")
        rows.append(row)
    for panel in panels(rows):
        present = {row["forced"] for row in rows if (row["isc_ma"], row["vbat_v"]) == panel}
        if present != {0, *GAINS}:
            raise DatasheetError(f"{path}: Isc {panel[0]:g} mA into {panel[1]:g} V lacks "
                                 + ", ".join("the chosen mode" if not forced else f"gain {forced:g} forced"
                                             for forced in sorted({0, *GAINS} - present)))
    return rows


def panels(rows):
    """(Isc in mA, battery) of each panel, highest battery first."""
    return sorted({(row["isc_ma"], row["vbat_v"]) for row in rows}, key=lambda panel: (-panel[1], panel[0]))


def read_whole(path, deck):
    """One whole-circuit run at tt: its conditions from the deck and its figures from the post log."""
    try:
        figures = extract.read_figures(read_text(path, "whole-circuit figures"), WHOLE_FIGURES)
        isc, voc, vbat = extract.deck_conditions(deck)
    except extract.ExtractError as error:
        raise DatasheetError(f"{path}: {error}")
    if figures["mode_gain"] not in GAINS:
        raise DatasheetError(f"{path}: gain {figures['mode_gain']:g} is no mode")
    return {"isc_ma": isc * 1e3, "vbat_v": vbat, "voc_v": voc, "ratio": K * voc / vbat} | figures


def whole_points(config, run, crossings, partial=False):
    """The whole-circuit runs at tt: the configuration's (required unless partial) and the crossings
    of make crossings-whole that are in its output folder."""
    points = []
    for name in WHOLE_BENCHES:
        if name not in config["benches"]:
            continue
        path = os.path.join(run, config["name"], "spec", name, "tt", "post.log")
        if partial and not os.path.exists(path):
            continue
        points.append({"bench": name} | read_whole(path, os.path.join(ROOT, config["benches"][name]["deck"])))
    for name in CROSSING_BENCHES:
        path = os.path.join(crossings, "spec", name, "tt", "post.log")
        if os.path.exists(path):
            points.append({"bench": name} | read_whole(path, os.path.join(ROOT, "bench", f"{name}.sp")))
    return points


# row table

def figure_text(entries, samples):
    numbers = [value for _, value, _, _ in entries]
    if len(numbers) == 1:
        return f"{numbers[0]:.4g}"
    text = f"{min(numbers):.4g} to {max(numbers):.4g}"
    return text + f" ({len(numbers)} samples)" if samples else text + f" ({len(numbers)} runs)"


def row_table(config, folder, pending, partial):
    spec = os.path.join(folder, config["name"], "spec")
    corner_names = [corner["name"] for corner in config["corners"]]
    values = read_values(os.path.join(spec, "values.csv"), corner_names)
    status = read_status(os.path.join(spec, "table.md"))
    known = {row["name"] for row in config["rows"]}
    if unknown := sorted(set(values) - known):
        raise DatasheetError(f"{spec}/values.csv: rows {', '.join(unknown)} are not in {config['path']}")

    if config["kind"] == "models":
        sources = bench_sources(config, subcircuits())

    lines = []
    for row in config["rows"]:
        found = status.get(row["about"])
        if not found:
            if not partial:
                raise DatasheetError(f"{spec}/table.md has no line for row {row['name']}; run signoff on the whole configuration")
            limit, verdict = "", "not in this run"
        else:
            limit, verdict = found[0]["limit"], found.pop(0)["status"]
        if is_pending(pending, config["name"], row["name"]):
            verdict = f"not met, pending ({verdict})"

        figures = values.get(row["name"], {})
        cells = []
        for corner in corner_names:
            if corner in figures:
                cells.append(figure_text(figures[corner], row["samples"]))
            else:
                cells.append("no figure" if corner in row["corners"] else "")

        if config["kind"] == "models":
            source = sources.get(row["bench"])
            if source is None:
                raise DatasheetError(f"{config['path']}: row {row['name']} names no [[bench]] {row['bench']}")
        else:
            netlists = {entry[3] for entries in figures.values() for entry in entries}
            source = "extracted layout" if netlists == {"layout"} else ", ".join(sorted(netlists)) or "no figure"
        lines.append([row["name"], row["about"], limit, row["unit"], *cells, source,
                      verdict + " (stretch)" * (row["stretch"] and "stretch" not in verdict)])
    return corner_names, lines


def rst_cell(text):
    text = text.replace("\\", "\\\\").replace("*", "\\*").replace("`", "\\`").replace("|", "\\|")
    # a cell of punctuation alone (the unit %) reads as a section adornment
    return "\\" + text if re.fullmatch(r"[^\w\s\\]+", text) else text


def write_rows(path, folder, tables, partial):
    lines = [f".. generated by doc/datasheet.py from {folder}"
             + (", a partial run" if partial else "") + "; edit the generator, not this file", ""]
    for config, (corners, rows) in tables:
        lines += [f".. list-table:: {config['name']} ({config['path']}, kind {config['kind']}), "
                  f"run {os.path.join(folder, config['name'])}",
                  "   :header-rows: 1", ""]
        header = ["row", "quantity", "limit", "unit", *corners, "simulated on", "status"]
        for line in [header, *rows]:
            lines.append(f"   * - {rst_cell(line[0])}")
            lines += [f"     - {rst_cell(cell)}".rstrip() for cell in line[1:]]
        lines.append("")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


# plots

def pyplot():
    # imported here so that the readers and their tests work where matplotlib is missing
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError(f"matplotlib is missing in {sys.executable} (Debian package python3-matplotlib)")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 7, "legend.fontsize": 6, "lines.linewidth": 0.8})
    return plt


def stamp(figure, source):
    figure.text(0.995, 0.005, f"generated by doc/datasheet.py from {source}", ha="right", va="bottom",
                fontsize=5, color="0.4")


def period_average(time, value, period):
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    grid = np.arange(time[0], time[-1] - period, period / 4)
    return grid + period / 2, (np.interp(grid + period, time, charge) - np.interp(grid, time, charge)) / period


def plot_sequence(path, table, supply, source):
    time = measure.column(table, "time")
    microseconds = 1e6 * time
    plt = pyplot()
    figure, (levels, current, logic) = plt.subplots(3, 1, sharex=True, figsize=(6, 3.5),
                                                    gridspec_kw={"height_ratios": [3, 2, 2]})
    for axis in (levels, current, logic):
        axis.axvspan(*(1e6 * np.array(measure.WHOLE["window"])), color="0.9", lw=0)

    levels.plot(microseconds, measure.column(table, "v(vsa)"), label="vsa")
    levels.plot(microseconds, measure.column(table, "v(vbat)"), label="vbat")
    levels.set_ylabel("V")
    levels.legend(loc="center right", ncols=2)
    levels.set_title(f"{SEQUENCE_BENCH}: power-up, trim, window (shaded) and pumping")

    centre, average = period_average(time, measure.column(table, "i(vbatoc)"), CLOCK_PERIOD)
    current.plot(1e6 * centre, 1e6 * average, color="C2")
    current.set_ylabel("ibat, uA\n(200 ns avg)")

    names = [("ready", "v(ready)"), ("decided", "v(decided)"), ("mode[1]", "v(mode1)"), ("mode[0]", "v(mode0)")]
    for offset, (label, name) in enumerate(reversed(names)):
        logic.plot(microseconds, offset + 0.8 * measure.column(table, name) / supply, color="C3")
    logic.set_yticks([offset + 0.4 for offset in range(len(names))], [label for label, _ in reversed(names)])
    logic.set_xlabel("time, us")
    logic.set_xlim(microseconds[0], microseconds[-1])

    stamp(figure, source)
    figure.tight_layout(rect=(0, 0.02, 1, 1), h_pad=0.3)
    figure.savefig(path, dpi=100)
    plt.close(figure)


MODE_COLOURS = {2: "C0", 3: "C1", 5: "C2"}


def pumping_efficiency(row):
    """The model's efficiency where the pump charges the battery through the averaging; where the
    live check or the charge stop has stopped it, both powers are leakage and their ratio says
    nothing, so no point is drawn."""
    if row["ibat_ua"] <= 0 or not 0 < row["eff_pct"] <= 100:
        return float("nan")
    return row["eff_pct"]


def plot_ratio(path, rows, points, source):
    """Battery current and efficiency against the ratio, as Figure 5 of the published design: each
    mode forced and the mode chosen, one Isc and battery a panel, the model's curves with the whole
    circuit's runs over them."""
    plt = pyplot()
    places = panels(rows)
    for point in points:
        if (point["isc_ma"], point["vbat_v"]) not in places:
            raise DatasheetError(f"{point['bench']} (Isc {point['isc_ma']:g} mA into {point['vbat_v']:g} V) "
                                 "lies on no panel of the model's ratio table")
    figure, axes = plt.subplots(len(places), 2, figsize=(6.5, 1.9 * len(places) + 0.5), squeeze=False)
    for (current, efficiency), (isc, vbat) in zip(axes, places):
        here = [row for row in rows if (row["isc_ma"], row["vbat_v"]) == (isc, vbat)]
        for forced in (0, *GAINS):
            curve = sorted((row for row in here if row["forced"] == forced), key=lambda row: row["ratio"])
            ratio = [row["ratio"] for row in curve]
            style = ({"color": "0.75", "lw": 3.0, "label": "mode chosen (model)", "zorder": 1} if not forced else
                     {"color": MODE_COLOURS[forced], "lw": 0.9, "label": f"gain {forced} forced (model)", "zorder": 2})
            current.plot(ratio, [row["ibat_ua"] for row in curve], **style)
            efficiency.plot(ratio, [pumping_efficiency(row) for row in curve], **style)
        for point in (point for point in points if (point["isc_ma"], point["vbat_v"]) == (isc, vbat)):
            for axis, name in ((current, "ibat_ua"), (efficiency, "eff_pct")):
                axis.plot(point["ratio"], point[name], "o", mfc="none", mec="k", ms=4, zorder=3)
                axis.annotate(f"{point['bench']}, gain {point['mode_gain']:g}", (point["ratio"], point[name]),
                              xytext=(3, 3), textcoords="offset points", fontsize=5)
        for axis in (current, efficiency):
            for threshold in THRESHOLDS:
                axis.axvline(threshold, color="0.4", ls=":", lw=0.7)
            axis.set_xlim(min(row["ratio"] for row in here), max(row["ratio"] for row in here))
            axis.set_ylim(bottom=0)
        current.set_ylabel(f"Isc {isc:g} mA, {vbat:g} V\nbattery current, uA")
        efficiency.set_ylabel("efficiency, %")
        efficiency.set_ylim(0, 100)
    for axis in axes[-1]:
        axis.set_xlabel(f"ratio {K} Voc / Vbat (thresholds {THRESHOLDS[0]}, {THRESHOLDS[1]} dotted)")
    handles, labels = axes[0][0].get_legend_handles_labels()
    handles.append(plt.Line2D([], [], marker="o", ls="", mfc="none", mec="k", ms=4))
    labels.append("whole circuit on transistors, tt")
    figure.legend(handles, labels, loc="upper center", ncols=3)
    axes[0][0].set_title("battery current")
    axes[0][1].set_title("battery power over array power")

    stamp(figure, source)
    figure.tight_layout(rect=(0, 0.02, 1, 1 - 0.55 / (1.9 * len(places) + 0.5)))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_mode_map(path, records, source):
    plt = pyplot()
    currents = sorted({record["isc_ma"] for record in records})
    arrays = sorted({record["voc_v"] for record in records})
    batteries = sorted({record["vbat_v"] for record in records})
    colours = {2: "#9ecae1", 3: "#fdd0a2", 5: "#a1d99b"}
    figure, axes = plt.subplots(1, len(currents), sharey=True, figsize=(6, 3.5), squeeze=False)
    for axis, isc in zip(axes[0], currents):
        for record in records:
            if record["isc_ma"] == isc:
                column, line = batteries.index(record["vbat_v"]), arrays.index(record["voc_v"])
                gain = int(record["mode_gain"])
                axis.add_patch(plt.Rectangle((column - 0.5, line - 0.5), 1, 1, facecolor=colours[gain], edgecolor="white"))
                axis.text(column, line, f"{gain}  ({record['ratio']:.2f})", ha="center", va="center", fontsize=5.5)
        axis.set_xlim(-0.5, len(batteries) - 0.5)
        axis.set_ylim(-0.5, len(arrays) - 0.5)
        axis.set_xticks(range(len(batteries)), [f"{vbat:g}" for vbat in batteries])
        axis.set_title(f"Isc {isc:g} mA")
        axis.set_xlabel("battery, V")
    axes[0][0].set_yticks(range(len(arrays)), [f"{voc:g}" for voc in arrays])
    axes[0][0].set_ylabel("array Voc, V")
    figure.suptitle("model: gain chosen in the window, with the ratio 0.8 Voc / Vbat", fontsize=7)

    stamp(figure, source)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    parser.add_argument("run", nargs="?", default="build/signoff", help="signoff output folder")
    parser.add_argument("--records", default="build/model/records.tt.txt", help="model records table")
    parser.add_argument("--ratio", default="build/model/ratio.tt.txt", help="model table over the ratio, each mode forced")
    parser.add_argument("--crossings", default="build/crossings/whole", help="output folder of make crossings-whole")
    parser.add_argument("--config", action="append", help="signoff configuration, once for each")
    parser.add_argument("--pending", default=os.path.join(ROOT, "signoff", "pending"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    parser.add_argument("--partial", action="store_true", help="allow rows that the run did not reach")
    args = parser.parse_args(argv[1:])

    try:
        configs = [read_config(path) for path in args.config or [os.path.join(ROOT, path) for path in CONFIGS]]
        pending = read_pending(args.pending)
        records = read_records(args.records)
        ratio = read_ratio(args.ratio)
        tables = [(config, row_table(config, args.run, pending, args.partial)) for config in configs]

        models = [config for config in configs if SEQUENCE_BENCH in config["benches"]]
        if not models:
            raise DatasheetError(f"no configuration has the bench {SEQUENCE_BENCH}")
        typical = next((corner for corner in models[0]["corners"] if corner["name"] == "tt"), None)
        if typical is None:
            raise DatasheetError(f"{models[0]['path']}: no corner tt")
        whole = os.path.join(args.run, models[0]["name"], "spec", SEQUENCE_BENCH, "tt", SEQUENCE_FILE)
        waveforms = measure.read_table(whole)
        source = bench_sources(models[0], subcircuits())[SEQUENCE_BENCH]
        points = whole_points(models[0], args.run, args.crossings, args.partial)
        pyplot()

        os.makedirs(args.out, exist_ok=True)
        write_rows(os.path.join(args.out, "datasheet_rows.rst"), args.run, tables, args.partial)
        plot_sequence(os.path.join(args.out, "datasheet_sequence.png"), waveforms, typical["vdd"], f"{whole} ({source})")
        runs = ", ".join(point["bench"] for point in points) or "none"
        plot_ratio(os.path.join(args.out, "datasheet_ratio.png"), ratio, points,
                   f"{args.ratio} (model); {args.run} and {args.crossings} at tt ({source}): {runs}")
        plot_mode_map(os.path.join(args.out, "datasheet_modes.png"), records, f"{args.records} (model)")
    except (DatasheetError, measure.MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
