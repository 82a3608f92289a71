import collections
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


# The four-cell pump forced to one mode. Enables of the mode table (architecture.md, rtl/rcp_logic.sv),
# cells 0 to 3 for en_in, en_ser and en_out, as rcp_pump takes them
ENABLES = {2: ("1111", "1000", "1111"), 3: ("1010", "1101", "0101"), 5: ("1000", "1111", "0001")}
MODE_NAMES = {2: "parallel", 3: "serial-parallel", 5: "serial"}
CHAIN = {2: 1, 3: 2, 5: 4}          # cells in series in each chain
CHAINS = {2: 4, 3: 2, 5: 1}         # chains side by side
N_CELLS = 4

# The runs of the pump forced to serial-parallel and serial mode, vsa held by a source and stepped down
# (the internal nodes of a chain settle far faster falling than rising), one battery each. A
# "ceiling" run lies where a transfer does not complete within the half period, the share that does
# being what the ceiling fit measures; its levels lie that far above |Vtp| of the pair device, so
# that they follow the corner into the range where the array holds vsa in these modes. The "linear"
# run lies where serial-parallel mode follows its output resistance.
ModeRun = collections.namedtuple("ModeRun", "name gain vbat law levels")
MODE_RUNS = (
    ModeRun("serial_b42", 5, 4.2, "ceiling", (0.42, 0.28, 0.18, 0.12)),
    ModeRun("serial_b275", 5, 2.75, "ceiling", (0.42, 0.28, 0.18, 0.12)),
    ModeRun("spm_b275", 3, 2.75, "ceiling", (0.40, 0.27, 0.17)),
    ModeRun("spm_b42", 3, 4.2, "linear", (1.9, 1.75, 1.6)),
)
# A serial chain settles with a time constant of 1 to 2 us after a step (longer from start-up);
# serial-parallel mode in under 1 us. The clock starts at 1 us.
MODE_TIMING = {5: {"first": 7e-6, "step": 2e-6, "window": WINDOW}, 3: {"first": 3.5e-6, "step": 1.5e-6, "window": WINDOW}}
# points of a ceiling run that carry less than this share of the run's largest current lie in the
# soft knee below the ceiling's straight line, and are left out of its fit
KNEE_SHARE = 0.2

MODE_DECK = """\
rcp_pump forced to {mode} mode, vsa held and stepped, battery {vbat} V
.include {header}
.include {netlist}
.include {root}/design/rcp_pump.spice

* supplies and battery
vvdd vdd_src 0 pwl(0 0 0.5u {{vdd}})
rvdd vdd_src vdd 1
vsa vsa_src 0 pwl({vsa_steps})
rsa vsa_src vsa 10
csa vsa 0 10n
vin vsa vsa_pump 0
vbatoc batoc 0 {vbat}
rbat vbat batoc 1
cbat vbat 0 100n
vpin vbat vbat_pump 0

* clock, reset and park through kit cells, 1 ns edges; the clock starts at 1 us
vck ck0 0 pulse(0 {{vdd}} 1u 1n 1n 99n 200n)
xck1 ck0 0 0 vdd vdd ck1 sky130_fd_sc_hd__clkbuf_1
xck2 ck1 0 0 vdd vdd phase sky130_fd_sc_hd__clkbuf_4
cwphase phase 0 40f
vrst rst0 0 pwl(0 0 0.7u 0 0.701u {{vdd}})
xrst rst0 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
vpark park0 0 pwl(0 0 0.5u {{vdd}} 0.9u {{vdd}} 0.901u 0)
xpark park0 0 0 vdd vdd park sky130_fd_sc_hd__buf_2

* {mode} enables, cell 0 first: en_in {en_in}, en_ser {en_ser}, en_out {en_out}
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
xon hi 0 0 vdd vdd on sky130_fd_sc_hd__buf_1
xoff lo 0 0 vdd vdd off sky130_fd_sc_hd__buf_1
xpump vsa_pump vbat_pump phase park {enables} rst_n vdd 0 rcp_pump

.option klu
.control
set num_threads=1
save v(vsa) v(vbat) i(vin) i(vpin)
tran 1n {stop} 0 5n
{measures}
rusage totalcputime
.endc
.end
"""

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class ExtractError(Exception):
    pass


def windows(points=CELL_POINTS, first=FIRST_STEP, step=STEP, window=WINDOW):
    """Averaging windows of the stepped run, one per point."""
    ends = [first + index * step for index in range(len(points))]
    return [(end - window, end) for end in ends]


def steps(levels, points=CELL_POINTS, **timing):
    """A pwl list that holds each level until the end of its window and moves in 10 ns."""
    pairs = ["0", f"{levels[0]:.4g}"]
    for index, (_, stop) in enumerate(windows(points, **timing)[:-1]):
        pairs += [f"{stop:.4g}", f"{levels[index]:.4g}", f"{stop + 10e-9:.4g}", f"{levels[index + 1]:.4g}"]
    return " ".join(pairs)


def point_measures(points, **timing):
    """Averages of vsa, the battery and the two pin currents over each point's window."""
    measures = []
    for index, (start, stop) in enumerate(windows(points, **timing)):
        for name, vector in (("vsa", "v(vsa)"), ("vbat", "v(vbat)"), ("iin", "i(vin)"), ("iout", "i(vpin)")):
            measures.append(f"meas tran {name}_{index} avg {vector} from={start:.4g} to={stop:.4g}")
    return "\n".join(measures)


def cell_deck(header, netlist, points=CELL_POINTS):
    vsa, vbat = zip(*points)
    return CELL_DECK.format(header=header, netlist=netlist, vsa_steps=steps(vsa, points), vbat_steps=steps(vbat, points),
                            stop=f"{windows(points)[-1][1]:.4g}", measures=point_measures(points))


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    """A SPICE number with its scale suffix, as 0.25m or 4.2."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", word.strip().lower())
    if not match:
        raise ExtractError(f"{word!r} is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def deck_conditions(path):
    """Isc, Voc and battery voltage of a whole-circuit bench, from its .param line."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ExtractError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for line in re.findall(r"(?im)^\.param\s+(.*)$", text):
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            found[name.lower()] = value
    try:
        return spice_number(found["isc"]), spice_number(found["voc"]), spice_number(found["vbat_v"])
    except KeyError as missing:
        raise ExtractError(f"{path} sets no {missing.args[0]}") from None


def enables(gain):
    """The twelve enable nodes of rcp_pump in one mode, as the on and off ties of the decks."""
    if gain not in ENABLES:
        raise ExtractError(f"no mode has gain {gain}")
    return " ".join("on" if bit == "1" else "off" for bits in ENABLES[gain] for bit in bits)


def mode_levels(run, v_tp):
    """vsa levels of one forced run."""
    return tuple(v_tp + level for level in run.levels) if run.law == "ceiling" else tuple(run.levels)


def mode_deck(header, netlist, run, v_tp):
    levels = mode_levels(run, v_tp)
    timing = MODE_TIMING[run.gain]
    en_in, en_ser, en_out = ENABLES[run.gain]
    return MODE_DECK.format(mode=MODE_NAMES[run.gain], vbat=run.vbat, header=header, netlist=netlist, root=ROOT,
                            vsa_steps=steps(levels, levels, **timing), en_in=en_in, en_ser=en_ser, en_out=en_out,
                            enables=enables(run.gain), stop=f"{windows(levels, **timing)[-1][1]:.4g}",
                            measures=point_measures(levels, **timing))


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


def fit_loss(vsa, vbat, iin, iout, gain=2, frequency=F_CLOCK, chain=1, cells=1):
    """Input current beyond gain*iout, as two capacitances of each cell charged every period: one to
    vsa (drivers, bottom plates) and one across the top-plate swing, the rise vout - vin of a cell,
    (vbat - vsa)/chain. Neither may come out negative."""
    vsa, vbat, iout = np.asarray(vsa), np.asarray(vbat), np.asarray(iout)
    loss = np.asarray(iin) - gain * iout
    if np.min(loss) <= 0:
        raise ExtractError(f"input loss current is not positive ({np.min(loss):g} A)")
    terms = cells * frequency * np.column_stack((vsa, (vbat - vsa) / chain))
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


def fit_ceiling(vsa, vbat, iout, gains, r_cell):
    """The serial ceiling of chains of more than one cell. The pair's gate drive is vsa, so a transfer
    stops short of vout once a top plate is near a threshold above vin; each chain then carries
    COMPLETED/R_CELL * (vsa - V_ON - K_STEP * step), where 1/R_CELL = 2 f C_FLY is the charge of a
    complete transfer per volt and step = (vbat - vsa)/chain the rise of each cell. Returns COMPLETED,
    V_ON and K_STEP."""
    vsa, vbat, iout = np.asarray(vsa, float), np.asarray(vbat, float), np.asarray(iout, float)
    chain = np.array([CHAIN[gain] for gain in gains], float)
    current = iout / np.array([CHAINS[gain] for gain in gains], float)
    step = (vbat - vsa) / chain
    terms = np.column_stack((vsa, step, np.ones_like(vsa)))
    if len(vsa) < 4 or np.linalg.matrix_rank(terms / np.max(np.abs(terms), axis=0), tol=1e-3) < 3:
        raise ExtractError("the ceiling points do not separate vsa from the cell step; run two batteries")
    (slope, per_step, intercept), *_ = np.linalg.lstsq(terms, current, rcond=None)
    if slope <= 0:
        raise ExtractError(f"the serial ceiling falls as vsa rises (slope {slope:g} A/V)")
    residual = np.max(np.abs(terms @ (slope, per_step, intercept) - current))
    if residual > 0.1 * np.max(np.abs(current)):
        raise ExtractError(f"the serial ceiling is not linear in vsa and the cell step (residual {residual:g} A)")
    return slope * r_cell, -intercept / slope, -per_step / slope


def mode_points(texts, v_tp):
    """Points of the forced runs by run name, as arrays of vsa, vbat, iin and iout."""
    tables = {}
    for run in MODE_RUNS:
        if run.name not in texts:
            raise ExtractError(f"no log of the forced run {run.name}")
        tables[run.name] = cell_points(texts[run.name], len(mode_levels(run, v_tp)))
    return tables


def mode_parameters(texts, v_tp, r_cell):
    """Parameters of the chains of more than one cell, from the forced serial-parallel and serial runs."""
    tables = mode_points(texts, v_tp)
    found = {}

    # output resistance and drop of one cell inside a chain, on the linear law of serial-parallel mode
    for run in (run for run in MODE_RUNS if run.law == "linear"):
        table = tables[run.name]
        r_chain, drop_chain = fit_output(table["vsa"], table["vbat"], table["iout"] / CHAINS[run.gain], gain=run.gain)
        found["R_SER"], found["V_DROP_SER"] = r_chain / CHAIN[run.gain], drop_chain / CHAIN[run.gain]

    # the ceiling, from the points of every ceiling run outside the knee
    chosen = {"vsa": [], "vbat": [], "iout": [], "gain": []}
    for run in (run for run in MODE_RUNS if run.law == "ceiling"):
        table = tables[run.name]
        keep = table["iout"] >= KNEE_SHARE * np.max(table["iout"])
        for key in ("vsa", "vbat", "iout"):
            chosen[key] += list(table[key][keep])
        chosen["gain"] += [run.gain] * int(np.sum(keep))
    found["COMPLETED"], found["V_ON"], found["K_STEP"] = fit_ceiling(chosen["vsa"], chosen["vbat"], chosen["iout"],
                                                                     chosen["gain"], r_cell)

    # input loss of each mode, from all of that mode's points
    for gain, suffix in ((3, "SPM"), (5, "SM")):
        runs = [tables[run.name] for run in MODE_RUNS if run.gain == gain]
        joined = {key: np.concatenate([table[key] for table in runs]) for key in ("vsa", "vbat", "iin", "iout")}
        found[f"C_DRIVE_{suffix}"], found[f"C_TOP_{suffix}"] = fit_loss(
            joined["vsa"], joined["vbat"], joined["iin"], joined["iout"], gain=gain, chain=CHAIN[gain], cells=N_CELLS)
    return found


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
    found = parameters(run_ngspice(cell_deck(header, netlist), folder, "cell_extract"))
    texts = {run.name: run_ngspice(mode_deck(header, netlist, run, found["V_TP"]), folder, f"mode_{run.name}")
             for run in MODE_RUNS}
    return found | mode_parameters(texts, found["V_TP"], found["R_CELL"])


PARAMETER_TEXT = {
    "R_CELL": "output resistance of one cell in parallel mode, slope of iout against 2*vsa - vbat (cell_extract)",
    "V_DROP": "voltage lost in one cell's switches at zero current, intercept of the same fit (cell_extract)",
    "C_DRIVE": "capacitance of one cell charged to vsa each period, drivers and bottom plates (cell_extract)",
    "C_TOP": "capacitance of one cell charged across vout - vin each period, top plates (cell_extract)",
    "V_TP": "|Vth| of the cell's PMOS pair device at its operating point (cell_extract, op); places the forced runs",
    "R_SER": "output resistance of one cell inside a chain, serial-parallel mode on its linear law (mode_spm_b42)",
    "V_DROP_SER": "voltage lost in one cell inside a chain at zero current, same fit (mode_spm_b42)",
    "COMPLETED": "share of a complete transfer per volt above the knee in a chain of cells, the serial ceiling (mode_*)",
    "V_ON": "vsa at which a chain's transfers stop at zero cell step, the ceiling's knee (mode_*)",
    "K_STEP": "rise of the knee per volt of cell step vout - vin (mode_*)",
    "C_DRIVE_SPM": "as C_DRIVE, serial-parallel mode, per cell (mode_spm_*)",
    "C_TOP_SPM": "as C_TOP across (vbat - vsa)/2, serial-parallel mode, per cell (mode_spm_*)",
    "C_DRIVE_SM": "as C_DRIVE, serial mode, per cell (mode_serial_*)",
    "C_TOP_SM": "as C_TOP across (vbat - vsa)/4, serial mode, per cell (mode_serial_*)",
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
