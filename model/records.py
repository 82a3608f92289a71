import itertools
import os
import subprocess
import sys

import extract

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VOC = (1.3, 1.68, 2.0, 2.5, 2.94, 3.5, 3.94, 4.0)
ISC = (0.25e-3, 0.5e-3, 1e-3)
VBAT = (2.75, 3.6, 4.2)
FIGURES = ["mode_gain", "ibat_ua", "iarray_ua", "vsa_v", "eff_pct"]


def main(argv):
    if len(argv) != 3:
        print("usage: records.py FOLDER_WITH_PARAMETERS OUTPUT", file=sys.stderr)
        return 2
    folder, output = argv[1], argv[2]
    if not os.path.exists(os.path.join(folder, "rcp_model_params.svh")):
        print(f"records.py: no rcp_model_params.svh in {folder}", file=sys.stderr)
        return 1
    binary = os.path.join(os.path.dirname(os.path.abspath(output)), "rcp_model_records.vvp")
    subprocess.run(["iverilog", "-g2012", "-I", folder, "-o", binary, os.path.join(ROOT, "model", "rcp_model.sv"),
                    os.path.join(ROOT, "model", "rcp_cmp_model.sv")], check=True)

    rows = ["voc_v isc_ma vbat_v ratio " + " ".join(FIGURES)]
    for voc, isc, vbat in itertools.product(VOC, ISC, VBAT):
        done = subprocess.run(["vvp", "-n", binary, f"+isc={isc}", f"+voc={voc}", f"+vbat={vbat}"], capture_output=True, text=True)
        try:
            if done.returncode != 0:
                raise extract.ExtractError(f"vvp exited with {done.returncode}")
            figures = extract.read_figures(done.stdout, FIGURES)
            values = " ".join(f"{figures[name]:.4g}" for name in FIGURES)
        except extract.ExtractError as error:
            values = f"failed: {error}"
        rows.append(f"{voc} {isc * 1e3:g} {vbat} {0.8 * voc / vbat:.3f} {values}")
    with open(output, "w") as handle:
        handle.write("\n".join(rows) + "\n")
    print("\n".join(rows))
    return 1 if any("failed" in row for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
