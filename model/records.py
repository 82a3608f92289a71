import argparse
import concurrent.futures
import itertools
import os
import subprocess
import sys

import extract

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
K = 0.8
FIGURES = ["mode_gain", "ibat_ua", "iarray_ua", "vsa_v", "eff_pct"]

# the mode map: the model in the mode that it chooses, over the array, light and battery ranges
VOC = (1.3, 1.68, 2.0, 2.5, 2.94, 3.5, 3.94, 4.0)
ISC = (0.25e-3, 0.5e-3, 1e-3)
VBAT = (2.75, 3.6, 4.2)

# the ratio plot (doc/datasheet_ratio.png): each panel one Isc and one battery, Voc over the array's
# range, each mode forced and the mode chosen (forced 0). The panels hold the whole-circuit runs:
# pump_pm, pump_spm, pump_sm and x_voc40_b42 at 4.2 V, x_voc13_b275 and x_voc40_b275 at 2.75 V.
PANELS = ((0.25e-3, 4.2), (0.5e-3, 4.2), (1e-3, 4.2), (0.25e-3, 2.75), (1e-3, 2.75))
VOC_SWEEP = tuple(round(1.3 + 0.1 * step, 2) for step in range(28))
FORCED = (0, 2, 3, 5)
RATIO_HEADER = ["isc_ma", "vbat_v", "voc_v", "ratio", "forced"] + FIGURES

# The whole circuit at Voc 1.3 V, Isc 0.25 mA (make crossings, part crossings-whole, extracted cell).
# Its battery current is read from that run's output where it is at hand, and otherwise taken from
# the figures recorded in doc/design_review.rst (R8).
CROSSINGS = ("x_voc13_b275", "x_voc13_b42")
RECORDED = {
    ("x_voc13_b275", "tt"): 37.9, ("x_voc13_b42", "tt"): 35.7,
    ("x_voc13_b275", "ss_cold"): 24.0, ("x_voc13_b42", "ss_cold"): 22.4,
}
COMPARE_HEADER = ["bench", "voc_v", "isc_ma", "vbat_v", "ratio", "mode_gain", "ibat_model_ua", "ibat_tran_ua",
                  "error_pct", "transistors"]


def run(binary, isc, voc, vbat, forced=0):
    """Figures of one model run, or the reason it failed."""
    arguments = ["vvp", "-n", binary, f"+isc={isc}", f"+voc={voc}", f"+vbat={vbat}"] + ([f"+gain={forced}"] if forced else [])
    done = subprocess.run(arguments, capture_output=True, text=True)
    try:
        if done.returncode != 0:
            raise extract.ExtractError(f"vvp exited with {done.returncode}")
        figures = extract.read_figures(done.stdout, FIGURES)
        if forced and figures["mode_gain"] != forced:
            raise extract.ExtractError(f"gain {figures['mode_gain']:g} with gain {forced} forced")
        return figures, None
    except extract.ExtractError as error:
        return None, str(error)


def values(figures, error):
    return f"failed: {error}" if error else " ".join(f"{figures[name]:.4g}" for name in FIGURES)


def transistor_figure(bench, corner, crossings):
    """Battery current of a whole-circuit crossing and where it comes from."""
    log = os.path.join(crossings, "spec", bench, corner, "post.log")
    if os.path.exists(log):
        with open(log) as handle:
            return extract.read_figures(handle.read(), ["ibat_ua"])["ibat_ua"], log
    if (bench, corner) in RECORDED:
        return RECORDED[(bench, corner)], "doc/design_review.rst"
    return None, "no run"


def main(argv):
    parser = argparse.ArgumentParser(prog="records.py")
    parser.add_argument("folder", help="folder of the model bench with rcp_model_params.svh")
    parser.add_argument("output", help="table of the mode map")
    parser.add_argument("--ratio", help="table of the ratio plot: each mode forced and the chosen one")
    parser.add_argument("--compare", help="table of the model against the whole circuit at Voc 1.3 V")
    parser.add_argument("--crossings", default=os.path.join(ROOT, "build", "crossings", "whole"),
                        help="output folder of make crossings-whole")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv[1:])

    if not os.path.exists(os.path.join(args.folder, "rcp_model_params.svh")):
        print(f"records.py: no rcp_model_params.svh in {args.folder}", file=sys.stderr)
        return 1
    binary = os.path.join(os.path.dirname(os.path.abspath(args.output)), "rcp_model_records.vvp")
    subprocess.run(["iverilog", "-g2012", "-I", args.folder, "-o", binary, os.path.join(ROOT, "model", "rcp_model.sv"),
                    os.path.join(ROOT, "model", "rcp_cmp_model.sv")], check=True)
    failed = False

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        grid = list(itertools.product(VOC, ISC, VBAT))
        rows = ["voc_v isc_ma vbat_v ratio " + " ".join(FIGURES)]
        for (voc, isc, vbat), (figures, error) in zip(grid, pool.map(lambda point: run(binary, point[1], point[0], point[2]), grid)):
            rows.append(f"{voc} {isc * 1e3:g} {vbat} {K * voc / vbat:.3f} {values(figures, error)}")
            failed |= error is not None
        with open(args.output, "w") as handle:
            handle.write("\n".join(rows) + "\n")
        print("\n".join(rows))

        if args.ratio:
            sweep = [(isc, vbat, voc, forced) for isc, vbat in PANELS for forced in FORCED for voc in VOC_SWEEP]
            lines = [" ".join(RATIO_HEADER)]
            for (isc, vbat, voc, forced), (figures, error) in zip(sweep, pool.map(lambda point: run(binary, point[0], point[2], point[1], point[3]), sweep)):
                lines.append(f"{isc * 1e3:g} {vbat} {voc} {K * voc / vbat:.3f} {forced} {values(figures, error)}")
                failed |= error is not None
            with open(args.ratio, "w") as handle:
                handle.write("\n".join(lines) + "\n")
            print(f"ratio plot: {len(sweep)} runs in {args.ratio}")

    # the model against the whole circuit at Voc 1.3 V
    lines = [" ".join(COMPARE_HEADER)]
    for bench in CROSSINGS:
        isc, voc, vbat = extract.deck_conditions(os.path.join(ROOT, "bench", f"{bench}.sp"))
        figures, error = run(binary, isc, voc, vbat)
        try:
            tran, source = transistor_figure(bench, args.corner, args.crossings)
        except extract.ExtractError as garbled:
            tran, source, error = None, "garbled run", error or f"{bench}: {garbled}"
        if error:
            lines.append(f"{bench} {voc} {isc * 1e3:g} {vbat} {K * voc / vbat:.3f} failed: {error}")
            failed = True
            continue
        difference = f"{100 * (figures['ibat_ua'] - tran) / tran:+.1f}" if tran else "-"
        lines.append(f"{bench} {voc} {isc * 1e3:g} {vbat} {K * voc / vbat:.3f} {figures['mode_gain']:g} "
                     f"{figures['ibat_ua']:.2f} {f'{tran:.4g}' if tran else '-'} {difference} {source}")
    print(f"model against the whole circuit at {args.corner}, {', '.join(CROSSINGS)}:")
    print("\n".join(lines))
    if args.compare:
        with open(args.compare, "w") as handle:
            handle.write("\n".join(lines) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
