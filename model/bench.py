import os
import resource
import subprocess
import sys

import extract

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ISC, VOC, VBAT = 1e-3, 3.94, 4.2

# the clock starts once the array has come up to Voc, as after a window; the pump has settled
# 1.5 us later, and the averages cover the next ten periods
AVERAGE_FROM, AVERAGE_TO = 4.6e-6, 6.6e-6

PUMP_DECK = """\
rcp_pump forced to parallel mode at ratio 0.75, Isc 1 mA, into 4.2 V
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
vck ck0 0 pulse(0 {{vdd}} 3u 1n 1n 99n 200n)
xck1 ck0 0 0 vdd vdd ck1 sky130_fd_sc_hd__clkbuf_1
xck2 ck1 0 0 vdd vdd phase sky130_fd_sc_hd__clkbuf_4
cwphase phase 0 40f
vrst rst0 0 pwl(0 0 0.7u 0 0.701u {{vdd}})
xrst rst0 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
vpark park0 0 pwl(0 0 0.5u {{vdd}} 2.9u {{vdd}} 2.901u 0)
xpark park0 0 0 vdd vdd park sky130_fd_sc_hd__buf_2

* parallel-mode enables: en_in 1111, en_ser 1000, en_out 1111
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
xon hi 0 0 vdd vdd on sky130_fd_sc_hd__buf_1
xoff lo 0 0 vdd vdd off sky130_fd_sc_hd__buf_1
xpump vsa vbat_ip phase park on on on on on off off off on on on on rst_n vdd 0 rcp_pump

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


def pump_deck(header, netlist):
    return PUMP_DECK.format(header=header, netlist=netlist, root=ROOT, isc=ISC, voc=VOC, vbat=VBAT,
                            start=f"{AVERAGE_FROM:.4g}", stop=f"{AVERAGE_TO:.4g}")


def run_model(folder):
    binary = os.path.join(folder, "rcp_model.vvp")
    log = os.path.join(folder, "rcp_model.log")
    with open(log, "w") as handle:
        for command in (["iverilog", "-g2012", "-I", folder, "-o", binary, os.path.join(ROOT, "model", "rcp_model.sv"),
                         os.path.join(ROOT, "model", "rcp_cmp_model.sv")],
                        ["vvp", "-n", binary, f"+isc={ISC}", f"+voc={VOC}", f"+vbat={VBAT}"]):
            done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
            if done.returncode != 0:
                raise extract.ExtractError(f"{command[0]} exited with {done.returncode}, see {log}")
    with open(log) as handle:
        text = handle.read()
    if "error" in text.lower():
        raise extract.ExtractError(f"{log} reports an error")
    return extract.read_figures(text, ["mode_gain", "ibat_ua", "iarray_ua", "vsa_v", "eff_pct"])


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

        text = extract.run_ngspice(pump_deck(header, netlist), folder, "pump_pm")
        tran = extract.read_figures(text, ["ibat", "iarray", "vsa", "battery_power", "array_power"])
        if tran["ibat"] <= 0 or tran["array_power"] <= 0:
            raise extract.ExtractError(f"the pump on transistors does not charge (ibat {tran['ibat']:g} A)")

        model = run_model(folder)
        if model["mode_gain"] != 2:
            raise extract.ExtractError(f"the model chose gain {model['mode_gain']:g} at ratio 0.75")
    except extract.ExtractError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    ibat_tran = 1e6 * tran["ibat"]
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "ibat_err_pct": 100 * abs(model["ibat_ua"] - ibat_tran) / ibat_tran,
        "eff_pct": model["eff_pct"],
        "ibat_tran_ua": ibat_tran,
        "ibat_model_ua": model["ibat_ua"],
        "vsa_tran_v": tran["vsa"],
        "vsa_model_v": model["vsa_v"],
        "eff_tran_pct": 100 * tran["battery_power"] / tran["array_power"],
        "r_cell_kohm": parameters["R_CELL"] / 1e3,
        "v_drop_v": parameters["V_DROP"],
        "c_drive_pf": parameters["C_DRIVE"] * 1e12,
        "c_top_pf": parameters["C_TOP"] * 1e12,
        "v_tp_v": parameters["V_TP"],
        "cpu_s": used.ru_utime + used.ru_stime,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
