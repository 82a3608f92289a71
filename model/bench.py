import os
import resource
import subprocess
import sys

import extract

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The four-cell pump forced to each mode at the conditions of that mode's whole-circuit row, on the
# array model, against the real-number model there. Conditions come from the row's deck.
ROWS = {2: "pump_pm", 3: "pump_spm", 5: "pump_sm"}

# Parallel and serial-parallel mode: the clock starts once the array has come up to Voc, as after a
# window; the pump has settled 1.5 us (parallel) and 2 us (serial-parallel) later, and the averages
# cover the next ten periods. A serial chain settles its internal nodes with a time constant of 1.5
# to 3 us, from start-up far longer: the run starts with vsa and the three inner chain nodes near
# their pumping levels (.ic, a guess of vsa at the knee of the corner), the clock starts at 1.5 us
# and the average is taken from 12 to 14 us, within about 0.5% of the settled current at ss_cold.
TIMING = {
    2: {"clock": 3e-6, "start": 4.6e-6, "stop": 6.6e-6},
    3: {"clock": 3e-6, "start": 5.2e-6, "stop": 7.2e-6},
    5: {"clock": 1.5e-6, "start": 12e-6, "stop": 14e-6, "vsa_above_vtp": 0.18},
}

PUMP_DECK = """\
rcp_pump forced to {mode} mode at Voc {voc} V, Isc {isc_ma:g} mA, into {vbat} V
.include {header}
.include {netlist}
.param isc={isc} voc={voc} vbat_v={vbat}
.include {root}/bench/array.inc
.include {root}/design/rcp_pump.spice

* supply and battery
vvdd vdd_src 0 pwl(0 0 0.5u {{vdd}})
rvdd vdd_src vdd 1
vbatoc batoc 0 {{vbat_v}}
rbat vbat batoc 1
cbat vbat 0 100n
vpin vbat vbat_ip 0

* clock, reset and park through kit cells, 1 ns edges
vck ck0 0 pulse(0 {{vdd}} {clock} 1n 1n 99n 200n)
xck1 ck0 0 0 vdd vdd ck1 sky130_fd_sc_hd__clkbuf_1
xck2 ck1 0 0 vdd vdd phase sky130_fd_sc_hd__clkbuf_4
cwphase phase 0 40f
vrst rst0 0 pwl(0 0 0.7u 0 0.701u {{vdd}})
xrst rst0 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
vpark park0 0 pwl(0 0 0.5u {{vdd}} {park} {{vdd}} {parked} 0)
xpark park0 0 0 vdd vdd park sky130_fd_sc_hd__buf_2

* {mode}-mode enables: en_in {en_in}, en_ser {en_ser}, en_out {en_out}
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
xon hi 0 0 vdd vdd on sky130_fd_sc_hd__buf_1
xoff lo 0 0 vdd vdd off sky130_fd_sc_hd__buf_1
xpump vsa vbat_ip phase park {enables} rst_n vdd 0 rcp_pump
{initial}
.option klu
.control
set num_threads=1
save v(vsa) v(vbat) i(vbatoc) i(varr)
tran 1n {stop} 0 5n
meas tran ibat avg i(vbatoc) from={start} to={stop}
meas tran iarray avg i(varr) from={start} to={stop}
meas tran vsa avg v(vsa) from={start} to={stop}
let pbat = v(vbat) * i(vbatoc)
let parray = v(vsa) * i(varr)
meas tran battery_power avg pbat from={start} to={stop}
meas tran array_power avg parray from={start} to={stop}
rusage totalcputime
.endc
.end
"""


def conditions(gain):
    return extract.deck_conditions(os.path.join(ROOT, "bench", f"{ROWS[gain]}.sp"))


def pump_deck(header, netlist, gain, v_tp=None):
    isc, voc, vbat = conditions(gain)
    timing = TIMING[gain]
    initial = ""
    if "vsa_above_vtp" in timing:
        # vsa and the chain's inner nodes, each cell adding an equal share of vbat - vsa
        vsa = v_tp + timing["vsa_above_vtp"]
        chain = extract.CHAIN[gain]
        levels = " ".join(f"v(xpump.vout{cell})={vsa + (cell + 1) * (vbat - vsa) / chain:.3f}" for cell in range(chain - 1))
        initial = f"\n* start near the pumping levels of the chain\n.ic v(vsa)={vsa:.3f} {levels}\n"
    en_in, en_ser, en_out = extract.ENABLES[gain]
    return PUMP_DECK.format(mode=extract.MODE_NAMES[gain], header=header, netlist=netlist, root=ROOT, isc=isc,
                            isc_ma=isc * 1e3, voc=voc, vbat=vbat, clock=f"{timing['clock']:.4g}",
                            park=f"{timing['clock'] - 0.1e-6:.4g}", parked=f"{timing['clock'] - 0.099e-6:.4g}",
                            en_in=en_in, en_ser=en_ser, en_out=en_out, enables=extract.enables(gain), initial=initial,
                            start=f"{timing['start']:.4g}", stop=f"{timing['stop']:.4g}")


def run_pump(header, netlist, folder, gain, v_tp):
    text = extract.run_ngspice(pump_deck(header, netlist, gain, v_tp), folder, ROWS[gain])
    tran = extract.read_figures(text, ["ibat", "iarray", "vsa", "battery_power", "array_power"])
    if tran["ibat"] <= 0 or tran["array_power"] <= 0:
        raise extract.ExtractError(f"the pump on transistors does not charge in {extract.MODE_NAMES[gain]} mode "
                                   f"(ibat {tran['ibat']:g} A)")
    return tran


def compile_model(folder):
    binary = os.path.join(folder, "rcp_model.vvp")
    log = os.path.join(folder, "rcp_model.log")
    with open(log, "w") as handle:
        done = subprocess.run(["iverilog", "-g2012", "-I", folder, "-o", binary, os.path.join(ROOT, "model", "rcp_model.sv"),
                               os.path.join(ROOT, "model", "rcp_cmp_model.sv")], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise extract.ExtractError(f"iverilog exited with {done.returncode}, see {log}")
    return binary


def run_model(folder, binary, gain):
    """The model at the conditions of one mode's row, choosing its mode itself."""
    isc, voc, vbat = conditions(gain)
    log = os.path.join(folder, f"rcp_model_{ROWS[gain]}.log")
    with open(log, "w") as handle:
        done = subprocess.run(["vvp", "-n", binary, f"+isc={isc}", f"+voc={voc}", f"+vbat={vbat}"], cwd=folder,
                              stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if done.returncode != 0 or "error" in text.lower():
        raise extract.ExtractError(f"the model failed at the conditions of {ROWS[gain]}, see {log}")
    model = extract.read_figures(text, ["mode_gain", "ibat_ua", "iarray_ua", "vsa_v", "eff_pct"])
    if model["mode_gain"] != gain:
        raise extract.ExtractError(f"the model chose gain {model['mode_gain']:g} at the conditions of {ROWS[gain]}, not {gain}")
    return model


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, corner = os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"model bench: {missing} is not set; run it under signoff", file=sys.stderr)
        return 2

    try:
        parameters = extract.extract(header, netlist, folder)
        extract.write_parameters(os.path.join(folder, "rcp_model_params.svh"), parameters, corner)
        tran = {gain: run_pump(header, netlist, folder, gain, parameters["V_TP"]) for gain in ROWS}
        binary = compile_model(folder)
        model = {gain: run_model(folder, binary, gain) for gain in ROWS}
    except extract.ExtractError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    ibat_tran = {gain: 1e6 * tran[gain]["ibat"] for gain in ROWS}
    error = {gain: 100 * (model[gain]["ibat_ua"] - ibat_tran[gain]) / ibat_tran[gain] for gain in ROWS}
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "ibat_err_pct": abs(error[2]),
        "eff_pct": model[2]["eff_pct"],
        "ibat_tran_ua": ibat_tran[2],
        "ibat_model_ua": model[2]["ibat_ua"],
        "vsa_tran_v": tran[2]["vsa"],
        "vsa_model_v": model[2]["vsa_v"],
        "eff_tran_pct": 100 * tran[2]["battery_power"] / tran[2]["array_power"],
        # signed, model less transistors, at the conditions of pump_spm and pump_sm
        "model_error_spm_pct": error[3],
        "ibat_tran_spm_ua": ibat_tran[3],
        "ibat_model_spm_ua": model[3]["ibat_ua"],
        "vsa_tran_spm_v": tran[3]["vsa"],
        "vsa_model_spm_v": model[3]["vsa_v"],
        "model_error_sm_pct": error[5],
        "ibat_tran_sm_ua": ibat_tran[5],
        "ibat_model_sm_ua": model[5]["ibat_ua"],
        "vsa_tran_sm_v": tran[5]["vsa"],
        "vsa_model_sm_v": model[5]["vsa_v"],
        "r_cell_kohm": parameters["R_CELL"] / 1e3,
        "v_drop_v": parameters["V_DROP"],
        "c_drive_pf": parameters["C_DRIVE"] * 1e12,
        "c_top_pf": parameters["C_TOP"] * 1e12,
        "v_tp_v": parameters["V_TP"],
        "r_ser_kohm": parameters["R_SER"] / 1e3,
        "v_drop_ser_v": parameters["V_DROP_SER"],
        "completed": parameters["COMPLETED"],
        "v_on_v": parameters["V_ON"],
        "k_step": parameters["K_STEP"],
        "c_drive_spm_pf": parameters["C_DRIVE_SPM"] * 1e12,
        "c_top_spm_pf": parameters["C_TOP_SPM"] * 1e12,
        "c_drive_sm_pf": parameters["C_DRIVE_SM"] * 1e12,
        "c_top_sm_pf": parameters["C_TOP_SM"] * 1e12,
        "cpu_s": used.ru_utime + used.ru_stime,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
