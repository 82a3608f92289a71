"""R7: the charge-stop comparator trimmed at one temperature and used at another.

    r7_trim_temp.py TRIM_C MEAS_C

Run by signoff as a command bench, once a corner and a mismatch sample. Two ngspice runs share the
corner's header and netlist, and so its process, supply and mismatch draw:

1. trim.sp: power-up and the start-up trim by the co-simulated logic (rtl/rcp_trim.sv) at TRIM_C.
   It prints the five bits that the logic put on c4..c0.
2. meas.sp: the same circuit at MEAS_C, with l4..l0 held at those bits and cal low, and the battery
   voltage bisected as in charge_stop.

Both temperatures override the corner's own (27, -40 or 85 C): the corner gives the process and the
supply. Two runs are needed because ngspice takes a new temperature only at the start of an analysis
(`set temp` before it; neither `option temp` nor a resumed transient takes it), and the co-simulated
logic runs in the first analysis of a session only: in a second one d_cosim comes up with no ports,
holds its outputs low and prints a warning, which voids the run.

Both runs include bench/r7_circuit.inc unchanged after the same header and netlist, and their own
lines (the logic's XSPICE devices, or the hold sources) draw no random numbers, so a mismatch sample
is the same circuit in both. Run at 27 C both, three tt samples gave charge_stop's codes and its
thresholds within 2.4 mV, against a spread of 8 mV (sigma) between samples.
"""

import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CIRCUIT = os.path.join(ROOT, "bench", "r7_circuit.inc")
TRIM_LOGIC = os.path.join(ROOT, "build", "trim", "rcp_trim.vvp")
# ngspice lowers the case of the d_cosim arguments, so the logic is copied into the run's folder
# and named there, where ngspice runs, by a lower-case relative path
LOGIC_COPY = "trimlogic.vvp"
BITS = (4, 3, 2, 1, 0)


class BenchError(Exception):
    pass


TRIM_DECK = """\
R7 start-up trim of the charge-stop comparator at {temp} C
.include {header}
.include {netlist}
.include {circuit}

* start-up trim, co-simulated, with the mode comparator inputs held low
vlow low 0 0
atin [rst_n clk low low full] [d_rst d_clk d_hi d_lo d_ld] tobits
atrim [d_rst d_clk d_hi d_lo d_ld] [q_rdy q_cal qh4 qh3 qh2 qh1 qh0 ql4 ql3 ql2 ql1 ql0 qd4 qd3 qd2 qd1 qd0] trimlogic
atout [q_rdy q_cal qd4 qd3 qd2 qd1 qd0] [l_rdy l_cal l4 l3 l2 l1 l0] tolevels
.model tobits adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}
.model tolevels dac_bridge out_low=0 out_high={{vdd}}
.model trimlogic d_cosim simulation="ivlng" sim_args=["{logic}"]

.control
save ready c4 c3 c2 c1 c0
* the trim temperature, in place of the corner's
set temp = {temp}

* power-up, reset release and the five-step search with the battery at 4.22 V, awaited in steps of
* 0.5 us as in charge_stop
let tnext = 6u
stop when time = 6u
tran 2n 1m 0 50n
let n = length(time) - 1
repeat 40
  if ready[n] lt 0.9
    let tnext = tnext + 0.5u
    delete all
    stop when time = $&tnext
    resume
    let n = length(time) - 1
  end
end
let ok = ready[n] gt 0.9
let tready = 1e6*tnext
echo "trim_ready = $&ok"
echo "ready_us = $&tready"
{bit_lines}
rusage totalcputime
.endc
.end
"""

MEAS_DECK = """\
R7 charge-stop threshold at {temp} C with the code trimmed at {trim_temp} C
.include {header}
.include {netlist}
.include {circuit}

* the trimmed code ({code}) held on the buffers' inputs, ready high and cal low, as after the trim
vrdy l_rdy 0 {{vdd}}
vcal l_cal 0 0
{hold_lines}

* This run has no XSPICE device, so ngspice would keep trtol at 7; the trim run and charge_stop run
* at 1, which their co-simulated logic sets. At 7 the comparator's latch regenerates over too few
* time points, and with its input a few mV from the trip it decided 1 and 0 by turns, or kept its
* last decision, so that the bisection's result depended on its path by 5 mV at the battery.
.option trtol=1

.control
save clk_src vbat tld tref full cal c4 c3 c2 c1 c0
* the measurement temperature, in place of the corner's
set temp = {temp}

* power-up with the battery at 4.22 V; the code seen on c4..c0 and cal once the supply is up
let tnext = 6u
stop when time = 6u
tran 2n 1m 0 50n
let n = length(time) - 1
let seen = 16*(c4[n] gt 0.9) + 8*(c3[n] gt 0.9) + 4*(c2[n] gt 0.9) + 2*(c1[n] gt 0.9) + (c0[n] gt 0.9)
echo "code_seen = $&seen"
let cal_high = cal[n] gt 0.1
echo "cal_high = $&cal_high"
let vdd_now = vecmax(clk_src)

* The comparator's input junctions load both dividers while vdd is absent, so tld starts 0.08 V (at
* -40 C) to 0.32 V (at 85 C) low and recovers over 20 to 50 us. The clock is stopped until tld drifts
* by less than 5 uV in 1 us, for at most 150 us, before the search starts.
alter @vclk[pulse] = [ 0 0 100n 1n 1n 99n 200n ]
let last = tld[n]
let drift = 1
let waited = 0
while drift gt 5u
  let tnext = tnext + 1u
  let waited = waited + 1
  delete all
  stop when time = $&tnext
  resume
  let n = length(time) - 1
  let drift = abs(tld[n] - last)
  let last = tld[n]
  if waited ge 150
    let drift = 0
  end
end
let start_ok = waited lt 150
let tstart = 1e6*tnext
echo "start_settled = $&start_ok"
echo "start_us = $&tstart"
let vbat_start = vbat[n]
let tld_start = tld[n]
echo "vbat_start_v = $&vbat_start"
let tref_start = tref[n]
echo "tld_start_v = $&tld_start"
echo "tref_start_v = $&tref_start"

* the battery voltage bisected from 4.05 to 4.40 V; the clock is stopped until the divider settles
* after each step (for at most 80 us: at ss_cold a step of 87 mV takes some 40 us to drift by less
* than 5 uV in 1 us), and full is read 0.6 us (three clock periods) after it restarts. With the
* divider's time constant of about 7 us, a drift of 5 uV in 1 us leaves some 35 uV at tld, 0.2 mV
* at the battery, which bounds the search's resolution.
let lo = 4.05
let hi = 4.40
let ok_settle = 1
repeat 11
  let mid = (lo + hi)/2
  alter vbat dc = $&mid
  alter @vclk[pulse] = [ 0 0 100n 1n 1n 99n 200n ]
  let last = tld[length(tld) - 1]
  let drift = 1
  let waited = 0
  while drift gt 5u
    let tnext = tnext + 1u
    let waited = waited + 1
    delete all
    stop when time = $&tnext
    resume
    let n = length(time) - 1
    let drift = abs(tld[n] - last)
    let last = tld[n]
    if waited ge 80
      let drift = 0
      let ok_settle = 0
    end
  end
  alter @vclk[pulse] = [ 0 $&vdd_now 100n 1n 1n 99n 200n ]
  let tnext = tnext + 0.6u
  delete all
  stop when time = $&tnext
  resume
  let n = length(time) - 1
  let s = full[n] gt 0.9
  echo "step: vbat $&mid V, waited $&waited us, full $&s"
  let hi = s*mid + (1 - s)*hi
  let lo = s*lo + (1 - s)*mid
end

let vstop = (lo + hi)/2
echo "settled = $&ok_settle"
echo "vstop_v = $&vstop"
rusage totalcputime
.endc
.end
"""


def trim_deck(header, netlist, temp):
    bit_lines = "\n".join(f"let b{bit} = c{bit}[n] gt 0.9\necho \"code_bit{bit} = $&b{bit}\"" for bit in BITS)
    return TRIM_DECK.format(header=header, netlist=netlist, circuit=CIRCUIT, logic=f"./{LOGIC_COPY}", temp=temp,
                            bit_lines=bit_lines)


def meas_deck(header, netlist, temp, trim_temp, bits):
    hold = "\n".join(f"vh{bit} l{bit} 0 {'{vdd}' if bits[bit] else '0'}" for bit in BITS)
    return MEAS_DECK.format(header=header, netlist=netlist, circuit=CIRCUIT, temp=temp, trim_temp=trim_temp,
                            code=code_of(bits), hold_lines=hold)


def code_of(bits):
    return sum(bits[bit] << bit for bit in BITS)


def read_figures(text, names):
    """The named figures of a log, each printed once as 'name = number'."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(values) != 1:
            raise BenchError(f"figure {name} printed {len(values)} times")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise BenchError(f"figure {name} is not a number: {values[0]!r}") from None
    return found


def check_log(text, temp, name):
    """Any ngspice error, and any analysis at another temperature than asked, fails the run."""
    bad = re.findall(r"(?im)^.*(?:\berror\b|timestep too small|aborted|no such vector|mismatched).*$", text)
    if bad:
        raise BenchError(f"{name}: {bad[0].strip()}")
    temps = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+) and TNOM", text)}
    if temps != {float(temp)}:
        raise BenchError(f"{name}: analyses at {sorted(temps)} C, not at {temp} C alone")


def read_trim(text):
    """The trim run's bits, from c4..c0 once ready is high."""
    figures = read_figures(text, ["trim_ready", "ready_us"] + [f"code_bit{bit}" for bit in BITS])
    if figures["trim_ready"] != 1:
        raise BenchError(f"the trim was not ready after {figures['ready_us']:g} us")
    bits = {}
    for bit in BITS:
        value = figures[f"code_bit{bit}"]
        if value not in (0, 1):
            raise BenchError(f"code_bit{bit} is {value:g}, not 0 or 1")
        bits[bit] = int(value)
    return bits, figures["ready_us"]


def read_meas(text, bits):
    """The measurement run's figures. The code on c4..c0 must be the trimmed one with cal low, and the
    divider settled before the search and after each of its steps."""
    figures = read_figures(text, ["code_seen", "cal_high", "start_settled", "start_us", "vbat_start_v", "tld_start_v",
                                  "tref_start_v",
                                  "settled", "vstop_v"])
    if figures["code_seen"] != code_of(bits) or figures["cal_high"] != 0:
        raise BenchError(f"c4..c0 read {figures['code_seen']:g} and cal {figures['cal_high']:g}, "
                         f"not the trimmed code {code_of(bits)} with cal low")
    if figures["start_settled"] != 1:
        raise BenchError(f"tld still drifted by 5 uV a microsecond at {figures['start_us']:g} us")
    if figures["settled"] != 1:
        raise BenchError("the divider did not settle within 80 us after a step of the search")
    return figures


def run_ngspice(deck, folder, name, temp):
    path = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(path, "w") as handle:
        handle.write(deck)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {path}, see {log}")
    check_log(text, temp, log)
    return text


def main(argv):
    if len(argv) != 3:
        print("usage: r7_trim_temp.py TRIM_C MEAS_C", file=sys.stderr)
        return 2
    trim_temp, meas_temp = (float(value) for value in argv[1:])
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"r7 bench: {missing} is not set; run it under signoff", file=sys.stderr)
        return 2

    try:
        shutil.copyfile(TRIM_LOGIC, os.path.join(folder, LOGIC_COPY))
    except OSError as error:
        print(f"r7 bench: cannot copy the trim logic: {error}", file=sys.stderr)
        return 1
    try:
        text = run_ngspice(trim_deck(header, netlist, f"{trim_temp:g}"), folder, "trim", trim_temp)
        bits, ready_us = read_trim(text)
        text = run_ngspice(meas_deck(header, netlist, f"{meas_temp:g}", f"{trim_temp:g}", bits), folder, "meas", meas_temp)
        figures = read_meas(text, bits)
    except BenchError as error:
        print(f"r7 bench: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"trim_temp_c = {trim_temp:g}")
    print(f"meas_temp_c = {meas_temp:g}")
    print(f"ready_us = {ready_us:g}")
    print(f"code_ld = {code_of(bits)}")
    print(f"start_us = {figures['start_us']:g}")
    print(f"vstop_v = {figures['vstop_v']:.5f}")
    # where the drift comes from: the battery divider's ratio (tld over the battery, loaded by
    # the comparator's input), the reference divider's output, and the comparator's input-referred
    # offset at the trip with the trimmed code (ratio times the threshold, less tref)
    ratio = figures["tld_start_v"] / figures["vbat_start_v"]
    print(f"div_ratio = {ratio:.6f}")
    print(f"tref_v = {figures['tref_start_v']:.6f}")
    print(f"offset_mv = {1e3 * (ratio * figures['vstop_v'] - figures['tref_start_v']):.3f}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
