import math
import os
import re
import subprocess
import sys

import numpy as np

F_CLOCK = 5e6

# (vsa, vbat) of the cell run; the second battery level separates the loss charged to vsa from
# the loss charged across vbat - vsa
CELL_POINTS = ((2.25, 4.2), (2.35, 4.2), (2.45, 4.2), (2.55, 4.2), (2.05, 3.8), (2.2, 3.8), (2.35, 3.8))

# each point is held 1 us and averaged over its last two periods; the first one also covers start-up
FIRST_STEP = 2.4e-6
STEP = 1.0e-6
WINDOW = 0.4e-6

CELL_DECK = """\
rcp_cell alone in parallel mode, vsa and the battery stepped
.include {header}
.include {netlist}

* supplies and battery
vvdd vdd_src 0 pwl(0 0 0.5u {{vdd}})
rvdd vdd_src vdd 1
vsa vsa_src 0 pwl({vsa_steps})
rsa vsa_src vsa 10
csa vsa 0 10n
vin vsa vsa_cell 0
vbatoc batoc 0 pwl({vbat_steps})
rbat vbat batoc 1
cbat vbat 0 100n
vpin vbat vbat_cell 0

* logic inputs through kit cells, the cell sits where cells 1 to 3 sit in parallel mode
vck ck0 0 pulse(0 {{vdd}} 1u 1n 1n 99n 200n)
xck1 ck0 0 0 vdd vdd ck1 sky130_fd_sc_hd__clkbuf_1
xck2 ck1 0 0 vdd vdd phase sky130_fd_sc_hd__clkbuf_4
vrst rst0 0 pwl(0 0 0.7u 0 0.701u {{vdd}})
xrst rst0 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
vpark park0 0 pwl(0 0 0.5u {{vdd}} 0.9u {{vdd}} 0.901u 0)
xpark park0 0 0 vdd vdd park sky130_fd_sc_hd__buf_2
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
xon hi 0 0 vdd vdd on sky130_fd_sc_hd__buf_1
xoff lo 0 0 vdd vdd off sky130_fd_sc_hd__buf_1

xcell vsa_cell vbat_cell vbat_cell vout phase park on off on rst_n vdd 0 rcp_cell

* one device of the PMOS pair alone, for its threshold
xpair pair_d pair_g 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 ad=60 as=60 pd=241 ps=241
vpair_d pair_d 0 -0.1
vpair_g pair_g 0 -1.5

.option klu
.control
set num_threads=1
op
let vtp = abs(@m.xpair.msky130_fd_pr__pfet_g5v0d10v5[vth])
echo "vtp = $&vtp"
save v(vsa) v(vbat) i(vin) i(vpin)
tran 1n {stop} 0 5n
{measures}
rusage totalcputime
.endc
.end
"""


class ExtractError(Exception):
    pass


def windows(points=CELL_POINTS):
    """Averaging windows of the stepped run, one per point."""
    ends = [FIRST_STEP + index * STEP for index in range(len(points))]
    return [(end - WINDOW, end) for end in ends]


def steps(levels, points=CELL_POINTS):
    """A pwl list that holds each level until the end of its window and moves in 10 ns."""
    pairs = ["0", f"{levels[0]}"]
    for index, (_, stop) in enumerate(windows(points)[:-1]):
        pairs += [f"{stop:.4g}", f"{levels[index]}", f"{stop + 10e-9:.4g}", f"{levels[index + 1]}"]
    return " ".join(pairs)


def cell_deck(header, netlist, points=CELL_POINTS):
    measures = []
    for index, (start, stop) in enumerate(windows(points)):
        for name, vector in (("vsa", "v(vsa)"), ("vbat", "v(vbat)"), ("iin", "i(vin)"), ("iout", "i(vpin)")):
            measures.append(f"meas tran {name}_{index} avg {vector} from={start:.4g} to={stop:.4g}")
    vsa, vbat = zip(*points)
    return CELL_DECK.format(header=header, netlist=netlist, vsa_steps=steps(vsa, points), vbat_steps=steps(vbat, points),
                            stop=f"{windows(points)[-1][1]:.4g}", measures="\n".join(measures))


def run_ngspice(deck, folder, name):
    """Run one deck in folder and return its log. Any error, and any failed measure, is fatal."""
    path = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(path, "w") as handle:
        handle.write(deck)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if done.returncode != 0:
        raise ExtractError(f"ngspice exited with {done.returncode} on {path}, see {log}")
    bad = re.findall(r"(?im)^.*(?:\berror\b|timestep too small|failed|aborted|no such vector).*$", text)
    if bad:
        raise ExtractError(f"{log}: {bad[0].strip()}")

    # ngspice prints 0 for an average whose window lies past the end of the run
    for name, start, stop in re.findall(r"(?m)^(\w+)\s*=.*\bfrom=\s*(\S+)\s+to=\s*(\S+)", text):
        if float(stop) <= float(start):
            raise ExtractError(f"{log}: the window of {name} lies outside the run")
    return text


def read_figures(text, names):
    """The named figures of a log, each printed once as 'name = number'. A missing, repeated or
    non-finite one is an error."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if len(values) != 1:
            raise ExtractError(f"figure {name} printed {len(values)} times")
        try:
            value = float(values[0])
        except ValueError:
            raise ExtractError(f"figure {name} is not a number: {values[0]!r}") from None
        if not math.isfinite(value):
            raise ExtractError(f"figure {name} is {value}")
        found[name] = value
    return found


def cell_points(text, count=len(CELL_POINTS)):
    names = [f"{kind}_{index}" for index in range(count) for kind in ("vsa", "vbat", "iin", "iout")]
    figures = read_figures(text, names)
    table = {kind: np.array([figures[f"{kind}_{index}"] for index in range(count)]) for kind in ("vsa", "vbat", "iin", "iout")}

    # both pin sources point into the cell, so the output current comes out negative
    table["iout"] = -table["iout"]
    return table


def fit_output(vsa, vbat, iout, gain=2):
    """Output resistance and voltage drop of one cell from iout = (gain*vsa - vbat - drop) / r."""
    overdrive = gain * np.asarray(vsa) - np.asarray(vbat)
    if np.ptp(overdrive) < 0.05:
        raise ExtractError("the points span too little overdrive to give an output resistance")
    slope, intercept = np.polyfit(overdrive, iout, 1)
    if slope <= 0:
        raise ExtractError(f"output current falls as the overdrive rises (slope {slope:g} A/V)")
    resistance = 1 / slope
    drop = -intercept * resistance
    residual = np.max(np.abs(np.polyval((slope, intercept), overdrive) - iout))
    if residual > 0.05 * np.max(np.abs(iout)):
        raise ExtractError(f"output current is not linear in the overdrive (residual {residual:g} A)")
    return resistance, drop


def fit_loss(vsa, vbat, iin, iout, gain=2, frequency=F_CLOCK):
    """Input current beyond gain*iout, as two capacitances charged every period: one to vsa
    (drivers, bottom plates) and one across the top-plate swing vbat - vsa. Neither may come out
    negative."""
    vsa, vbat, iout = np.asarray(vsa), np.asarray(vbat), np.asarray(iout)
    loss = np.asarray(iin) - gain * iout
    if np.min(loss) <= 0:
        raise ExtractError(f"input loss current is not positive ({np.min(loss):g} A)")
    terms = frequency * np.column_stack((vsa, vbat - vsa))
    if np.linalg.matrix_rank(terms / np.max(np.abs(terms), axis=0)) < 2:
        raise ExtractError("the points do not separate the loss terms; vary vsa and the battery")
    both, *_ = np.linalg.lstsq(terms, loss, rcond=None)
    if np.all(both >= 0):
        return tuple(both)

    # one term alone, the better of the two
    fits = []
    for column in range(2):
        one = terms[:, column]
        value = float(one @ loss / (one @ one))
        fits.append((np.sum((one * value - loss) ** 2), column, value))
    _, column, value = min(fits)
    return (value, 0.0) if column == 0 else (0.0, value)


def parameters(text):
    """Model parameters from the log of the cell run."""
    table = cell_points(text)
    r_cell, v_drop = fit_output(table["vsa"], table["vbat"], table["iout"])
    c_drive, c_top = fit_loss(table["vsa"], table["vbat"], table["iin"], table["iout"])
    v_tp = read_figures(text, ["vtp"])["vtp"]
    if not 0.2 < v_tp < 2.0:
        raise ExtractError(f"|Vtp| of the pair device is {v_tp:g} V")
    return {"R_CELL": r_cell, "V_DROP": v_drop, "C_DRIVE": c_drive, "C_TOP": c_top, "V_TP": v_tp}


def extract(header, netlist, folder):
    return parameters(run_ngspice(cell_deck(header, netlist), folder, "cell_extract"))


PARAMETER_TEXT = {
    "R_CELL": "output resistance of one cell in parallel mode, slope of iout against 2*vsa - vbat (cell_extract)",
    "V_DROP": "voltage lost in one cell's switches at zero current, intercept of the same fit (cell_extract)",
    "C_DRIVE": "capacitance of one cell charged to vsa each period, drivers and bottom plates (cell_extract)",
    "C_TOP": "capacitance of one cell charged across vout - vin each period, top plates (cell_extract)",
    "V_TP": "|Vth| of the cell's PMOS pair device at its operating point (cell_extract, op)",
}


def write_parameters(path, parameters, corner):
    lines = [f"// parameters of rcp_model at {corner}, written by model/extract.py"]
    for name, value in parameters.items():
        lines.append(f"localparam real {name} = {value:.6e};  // {PARAMETER_TEXT[name]}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    try:
        header, netlist, corner = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"extract.py: {missing} is not set; run it under signoff", file=sys.stderr)
        return 2
    if not folder:
        print("extract.py: no output folder", file=sys.stderr)
        return 2
    os.makedirs(folder, exist_ok=True)
    try:
        found = extract(header, netlist, folder)
    except ExtractError as error:
        print(f"extract.py: {error}", file=sys.stderr)
        return 1
    write_parameters(os.path.join(folder, "rcp_model_params.svh"), found, corner)
    for name, value in found.items():
        print(f"{name.lower()} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
