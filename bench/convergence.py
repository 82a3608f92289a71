"""Compares the figures of two signoff sim runs of the same benches, one at reference tolerances and
one at the tolerances that the decks run at, for the convergence record (make convergence)."""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402

# outcomes that must agree exactly
DISCRETE = {"mode_gain", "decided_edges", "mode1_edges", "mode0_edges", "early_edges",
            "code_hi", "code_lo", "code_ld", "trim_ready", "code"}

# Figures that sit near zero are compared against half a percent of their row's limit instead of
# their own value, because a relative error of a few nanoamperes says nothing.
FLOORS = {"irev_window_ua": 10.0, "top_over_v": 0.4, "fb_max_v": 0.3, "start_excursion_v": 0.3}

TOLERANCE = 0.005

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
SUPPLY = re.compile(r"^\.param vdd=([0-9.eE+-]+)\s*$", re.MULTILINE)
CPU = re.compile(r"^Total (?:CPU|elapsed) time \(seconds\) = ([0-9.eE+-]+)")


class RecordError(Exception):
    pass


def read_figures(path):
    """Figures printed as "name = number" in one run's log, and its CPU seconds if printed."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}")
    figures = {}
    seconds = None
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise RecordError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}")
            if value != value:
                raise RecordError(f"{path}: {match.group(1)} is not a number")
            figures[match.group(1)] = value
            continue
        match = CPU.match(line.strip())
        if match:
            seconds = float(match.group(1))
    if not figures:
        raise RecordError(f"{path}: no figures")
    return figures, seconds


def supply_of(folder):
    """The corner's vdd, from the deck that signoff wrote into the run's folder."""
    path = os.path.join(folder, "run.sp")
    try:
        with open(path) as handle:
            found = SUPPLY.findall(handle.read())
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}")
    if len(set(found)) != 1:
        raise RecordError(f"{path}: no single vdd parameter")
    return float(found[0])


def run_figures(folder, kind):
    """Figures of one run: those the deck printed and those its post measurement computes from the
    waveforms that the deck wrote."""
    figures, seconds = read_figures(os.path.join(folder, "run.log"))
    if kind not in measure.KINDS:
        raise RecordError(f"unknown measurement {kind!r}")
    filename, function = measure.KINDS[kind]
    try:
        figures.update(function(measure.read_table(os.path.join(folder, filename)), supply_of(folder)))
    except measure.MeasureError as error:
        raise RecordError(f"{folder}: {error}")
    return figures, seconds


def compare(reference, candidate):
    """Figures that disagree, as (name, reference, candidate, relative difference) rows, and the
    largest relative difference of the continuous figures."""
    missing = sorted(set(reference) - set(candidate))
    if missing:
        raise RecordError(f"figures missing from the candidate run: {', '.join(missing)}")
    disagree = []
    worst = 0.0
    for name, expected in sorted(reference.items()):
        value = candidate[name]
        if name in DISCRETE:
            if value != expected:
                disagree.append((name, expected, value, None))
            continue
        scale = max(abs(expected), FLOORS.get(name, 0.0))
        difference = abs(value - expected) / scale if scale > 0 else abs(value - expected)
        worst = max(worst, difference)
        if difference > TOLERANCE:
            disagree.append((name, expected, value, difference))
    return disagree, worst


def run_folder(folder, bench, corner):
    return os.path.join(folder, "spec", bench, corner)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", help="signoff sim output folder at the reference tolerances")
    parser.add_argument("candidate", help="signoff sim output folder at the tolerances that the decks run at")
    parser.add_argument("--benches", required=True, help="BENCH:KIND pairs, KIND the measurement that its post runs")
    parser.add_argument("--corners", required=True)
    arguments = parser.parse_args(argv[1:])

    status = 0
    print("| bench | corner | ngspice s, reference | ngspice s, decks | largest difference | disagreeing |")
    print("|---|---|---|---|---|---|")
    for pair in arguments.benches.split(","):
        bench, _, kind = pair.partition(":")
        for corner in arguments.corners.split(","):
            try:
                reference, reference_cpu = run_figures(run_folder(arguments.reference, bench, corner), kind)
                candidate, candidate_cpu = run_figures(run_folder(arguments.candidate, bench, corner), kind)
                disagree, worst = compare(reference, candidate)
            except RecordError as error:
                print(f"| {bench} | {corner} | | | | not compared: {error} |")
                status = 2
                continue
            cpu = [f"{seconds:.0f}" if seconds is not None else "not printed" for seconds in (reference_cpu, candidate_cpu)]
            listed = ", ".join(f"{name} {expected:g} against {value:g}" for name, expected, value, _ in disagree)
            print(f"| {bench} | {corner} | {cpu[0]} | {cpu[1]} | {100 * worst:.2f}% | {listed or 'none'} |")
            if disagree:
                status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
