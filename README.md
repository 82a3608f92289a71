# isslightpump

isslightpump charges a single Li-ion cell to 4.2 V from a small solar array. It is a reconfigurable
switched-capacitor charge pump on SKY130, built from four cross-coupled voltage-doubler cells that are
connected in parallel (gain 2), serial-parallel (gain 3) or serial (gain 5). The mode follows fractional
open-circuit-voltage sampling: every 10 ms the pump stops for a 10 us window, the array settles to its
open-circuit voltage Voc, a sample-and-hold takes k·Voc (k = 0.8), and two latched comparators compare it
with 0.44 and 0.66 of the battery voltage. A third comparator stops the pump, with its switches off,
at the charge-stop threshold near 4.22 V, until the next window reads it again. At power-up the logic block trims the offset of each comparator and only then
releases the pump clock. The sequencing logic and the trim are synthesisable SystemVerilog
(rtl/rcp_logic.sv), co-simulated under Icarus in the benches and run once as its routed netlist of
kit cells (pump_gates).

The design follows the published circuit "Sunlight-variation-adaptive charge pump circuit with
self-reconfiguration for small-scale solar energy harvesting" (IEICE Electronics Express), sections 2 and 3.

```
 array                                                              battery
 Isc, Voc ──┬── vsa ───────────────────────────┐             ┌── vbat ──────────────────┬── vbsns
 470 pF     │                                  │             │                          │
            │      ┌───────────── rcp_pump ────┴─────────────┴──────────┐               │
            │      │  rcp_cell0 ── rcp_cell1 ── rcp_cell2 ── rcp_cell3   │               │
            │      └────▲ phase, park ─────────▲ en_in/ser/out[3:0]────┘               │
            │           │                      │                                        │
       div_array       rcp_logic (SystemVerilog) ◄── clk, smp, hi, lo, full       div_battery
            │ vk                                                                   │ t66 t44 tld
          rcp_sh ── vkh ───────────────────► rcp_cmp (hi) ◄── t66 ────────────────┤
                       └───────────────────► rcp_cmp (lo) ◄── t44 ────────────────┤
                                     full ◄─ rcp_cmp (ld) ◄── tld ────────────────┘
                                                   ▲ tref ◄── div_ref ◄── vref 1.2 V
        rcp_logic ── trim codes, cal, comparator clocks ──► three rcp_cmp
        rcp_bias, rcp_por ──► every controller block        clk 5 MHz, smp 100 Hz, vdd 1.8 V
```

## Results

Figures from `signoff run signoff/isslightpump.toml` in a clean-clone `.ci/run` of commit e6696e9, at
tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C) and ff_hot (ff, 1.89 V, 85 C). The doubler cells are the
drawn rcp_cell in the project's own Magic extraction with its fingers merged (extracted); the rest of
the circuit is schematic, with the sequencing logic co-simulated from its RTL, except in pump_gates,
which runs its routed netlist of kit cells. Mismatch rows are 20 samples with fixed seeds at tt. The
whole-circuit benches run at trtol 7 with a 20 ns maximum step (doc/notes.rst).

| figure | tt | ss_cold | ff_hot | limit | bench |
|---|---|---|---|---|---|
| battery current at ratio 0.75, Isc 1 mA, into 4.2 V | 417.5 uA | 422.3 uA | 413.1 uA | at least 300 uA | pump_pm |
| battery current at ratio 0.56, Isc 0.5 mA | 133.5 uA | 133.1 uA | 131.2 uA | at least 100 uA | pump_spm |
| battery current at ratio 0.32, Isc 0.25 mA | 38.7 uA | 38.8 uA | 38.1 uA | at least 30 uA | pump_sm |
| mode chosen at ratios 0.75, 0.56, 0.32 (gain) | 2, 3, 5 | 2, 3, 5 | 2, 3, 5 | 2, 3, 5 | pump_pm, pump_spm, pump_sm |
| trim codes hi, lo, ld, every pump run | 16, 16, 16 | 16, 16, 16 | 16, 16, 16 | | pump_* |
| controller current, logic on transistors | 18.1 uA | | | at most 20 uA at tt | pump_gates |
| battery current and trim codes, logic on transistors | 418.2 uA, 16 16 16 | | | within 1% of pump_pm, same codes | pump_gates |
| pump efficiency at ratio 0.75 | 75.6% | 77.4% | 73.8% | | pump_pm |
| edges of decided and of each mode register, every pump run | 1 | 1 | 1 | at most 1 | pump_* |
| current into the IP in the window, largest 50 ns average (pm, spm, sm) | 0.008, 0.034, 0.034 uA | 0.004, 0.014, 0.014 uA | 0.021, 0.082, 0.082 uA | at most 10 uA | pump_* |
| largest top-plate excursion above vout, four cells (pm, spm, sm) | 0.12, 0.10, 0.21 V | 0.11, 0.10, 0.37 V | 0.13, 0.09, 0.11 V | at most 0.4 V | pump_pm, pump_spm, pump_sm |
| the same with the logic on transistors (pm) | 0.12 V | | | at most 0.4 V | pump_gates |
| charge-stop threshold | 4.2195 V | 4.2177 V | 4.2212 V | 4.15 to 4.25 V | charge_stop |
| charge-stop threshold over 20 mismatch samples | 4.2049 to 4.2351 V | | | 4.15 to 4.25 V | charge_stop |
| comparator offset after trim, worst of 20 mismatch samples | 2.50 mV | | | at most 10 mV | offset |
| charge-stop threshold with vbsns open on the internal pull-up | 4.2248 V | 4.2223 V | 4.2240 V | 4.15 to 4.25 V | r9_open_sense |
| battery at the first window that sets the stop, raised 2 mV a pumping interval (signoff sim at trtol 1, which the deck now keeps) | 4.2215 V | 4.2195 V | 4.2215 V | 4.15 to 4.25 V, no stop while pumping | d5_ramp |
| battery current over the stopped interval after Isc falls from 1 mA to 50 uA while pumping | -0.42 uA | -0.39 uA | -0.48 uA | at least -1 uA | r6_light_drop |
| bias settled and reset released after the supply ramp | 2.6 us | 3.1 us | 2.1 us | at most 10 us | startup |
| battery current with vdd absent, largest | 0.03 uA | 0.01 uA | 0.34 uA | at most 1 uA | dr1_novdd |
| lowest top plate or vin after a 10 us loss of vdd, one cell | -0.16 V | -0.12 V | -0.21 V | at least -0.3 V | r4_brownout |
| model against transistors, battery current at ratio 0.75 | 0.05% | 0.17% | 0.04% | at most 15% | model |
| model against transistors in serial-parallel and serial mode, rows' conditions | 0.8%, -1.5% | 1.4%, -2.4% | -0.7%, -2.1% | printed | model |
| efficiency at ratio 0.75 (model) | 76.7% | 78.4% | 74.8% | at least 50% (stretch) | model |
| output resistance of one drawn cell, fitted | 4.09 kOhm | 3.70 kOhm | 4.51 kOhm | at most 7.5 kOhm | model |
| charge drawn back from the battery pin per period, one cell | 1.49 pC | 0.91 pC | 1.49 pC | at most 1 pC (pending) | cell_pm |
| top-plate excursion above vout and below vin, one cell | 0.11, 0.09 V | 0.12, 0.09 V | 0.11, 0.09 V | at most 0.4 V | cell_pm |
| forward bias at the first edges of a burst, one cell at Voc 4.0 V into 4.2 V: pairs, switch wells, rail selector | 1.12, 0.45, 0.75 V | 1.19, 0.59, 0.94 V | 1.04, 0.37, 0.57 V | at most 0.3 V (pending) | sr1_burst |
| forward bias of any junction of the four cells in the first window at Voc 4.0 V into 2.75 V | 0.0001 V | 0.021 V | 0.0001 V | at most 0.3 V | r2_window |
| top plates above vout, pump alone in serial mode at Voc 1.3 V into 2.75 V | 0.43 V | 0.64 V | 0.29 V | at most 0.4 V (pending) | r3_serial |
| charge-stop threshold trimmed at -40 C and used at 85 C, and the reverse | 4.2196, 4.2198 V | 4.2167, 4.2167 V | 4.2198, 4.2208 V | 4.15 to 4.25 V | r7_cold_trim_hot, r7_hot_trim_cold |
| comparator tail unit against the reference branch of rcp_bias | 0.6% | 1.4% | 0.2% | at most 3% | bias_unit |
| largest node excursion beyond the rails in the initial solution, every short bench | 0 V | 0 V | 0 V | at most 0.3 V | start_* |

The drawn cell passes DRC and LVS in `signoff run signoff/rcp_cell.toml` (SIGNOFF PASS), and covers
69,470 um2. The logic passes its self-checking testbench (5,098 checks in 91 cases, no failure) and its reset
test, and its OpenROAD flow routes 211 cells with no violation and positive slack at the slow and
fast corners after a 5% derate at a 200 ns clock.

![rcp_cell layout](doc/rcp_cell_layout.png)

Elapsed time of one run, one thread each. Runs alone on the machine (signoff sim) and, in the last
column, in the clean-clone CI run of e6696e9, where ten runs shared the 8 cores with other runs at a
load of 11 to 16, so that each took about twice as long:

| bench | time each, alone | time each in that CI run | runs in CI |
|---|---|---|---|
| pump_pm, pump_spm, pump_sm | 5 to 7 min | 14 to 18 min | 9 |
| pump_gates | 30 min | 59 min | 1 |
| d5_ramp (101 us, seven windows, trtol 1 and 5 ns) | about 35 min with one other CI run beside it | not yet in a CI run | 3 |
| r6_light_drop (100 us) | 6 to 8 min | 20 to 22 min | 3 |
| r2_window | 1.5 to 2 min | 5 min | 3 |
| charge_stop, r9_open_sense | 1 to 1.5 min | 1.5 to 3 min | 23 and 3, and 3 under the planted divider fault |
| offset | 1.5 to 2.5 min | 2 min | 20 |
| model (cell fit, four-cell pump forced to each mode, model) | about 3 min | 4 to 5 min | 3, and 3 under the planted capacitor fault |
| cell_pm, r4_brownout, r3_serial | about 1 min | 1 to 3 min | 3 each, and 3 of cell_pm on the drawn cell alone |
| r7_cold_trim_hot, r7_hot_trim_cold (two ngspice runs each) | about 1 min | 2 to 3 min | 3 each |
| sr1_burst | 35 to 40 s | about 50 s | 3 |
| startup, dr1_novdd, sh_loop, bias_unit | 1 to 30 s | 1 to 30 s | 3 each |
| logic testbenches, OpenROAD flow | under 1 s, about 3 min | under 1 s, about 3 min | 1 each, and the flow once more in make all |

That `.ci/run` took 67 minutes of wall time, and one of 76c0e5e, whose circuit is the same, 64 minutes,
against the 150 CPU-minutes and 30 minutes that the project aims at (signoff/pending, dr7_cpu_budget).

## Use

The whole-circuit testbench at the typical corner (power-up, trim, one sampling window and 30 us of pumping
at a ratio of 0.75), printing its figures:

    make pump_pm

The tests, as CI runs them (the measurement scripts under pytest and the logic's own testbenches):

    make test

`make BENCH CORNER=ss_cold` runs any bench at another corner, and `bash .ci/run` runs everything that CI runs.
`make layout` draws the doubler cell into build/layout/ and writes its own extraction with the parallel
fingers merged, `make gates` runs the logic's OpenROAD flow and converts its routed netlist and SPEF into
build/gates/ for pump_gates, `make records` runs the design-review cases that
are too long for CI (two windows with a mode change, a window at Voc 4.0 V after pumping into 2.75 V, two
windows at low Isc, the four cells forced to serial mode, a loss of vdd for 10 us while pumping), `make convergence` runs the whole-circuit
benches at every corner at reference tolerances (trtol 1 and a 5 ns step) and at those that their decks
run at (trtol 7 and 20 ns) and compares every figure, `make charge-stop-runs` runs the whole circuit with the battery at and above the
charge stop, `make model-records` runs the real-number model over the array, light and battery
ranges on parameters fitted at tt, with each mode forced for the ratio plot, and compares it with the
whole circuit at Voc 1.3 V, `make datasheet` makes the datasheet's table and plots from a finished
signoff run, the model records and, where they were run, the whole-circuit crossings, and `make crossings` runs the block benches at the crossings of the ranges and the
whole circuit at the ends of the array and battery ranges. Their figures are kept in
doc/design_review.rst.

## Tools

The project needs `signoff`, the sign-off command of this design environment, with ngspice 45 (with
XSPICE and Icarus co-simulation), Icarus Verilog 13, the SKY130 PDK under `$PDK_ROOT` and, for the
logic's flow, OpenROAD-flow-scripts under `$FLOW_HOME`, and Magic for the drawn cell. Python 3 with numpy and pytest runs the
measurement scripts, and matplotlib (Debian python3-matplotlib) the datasheet's plots and their test;
`.ci/run` installs them from the Debian packages where they are missing.

Only a run of `signoff run` on a configuration of signoff/ whose last line is SIGNOFF PASS is signed off.
Every requirement that is not met yet is listed with its reason in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| design/ | one SPICE subcircuit a block |
| layout/ | the Magic script that draws rcp_cell, its own extraction with the fingers merged, and the script that pictures it |
| rtl/ | the sequencing logic with the start-up trim search, and their co-simulation wrappers |
| flow/ | the OpenROAD flow script of the logic, and the converter of its routed netlist to SPICE |
| model/ | the real-number model of the charger and of its comparator, its parameter fit and the model bench |
| bench/ | ngspice testbenches and their Python measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, logic testbenches, test cases and planted faults |
| doc/ | datasheet and its generator, design review, design notes, layout picture |
