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

Figures from `signoff run signoff/isslightpump.toml` in the clean-clone `.ci/run` of commit eb5f61e, at tt (1.8 V, 27 C), ss_cold (ss, 1.71 V,
-40 C) and ff_hot (ff, 1.89 V, 85 C). The doubler cells are the drawn rcp_cell, extracted with its
capacitance (extracted); the rest of the circuit is schematic. Mismatch rows are 20 samples with
fixed seeds at tt. The model rows compare the real-number model (model/rcp_model.sv), on parameters
fitted to the drawn cell at the same corner, with the four extracted cells pumping in parallel mode.

| figure | tt | ss_cold | ff_hot | limit | bench |
|---|---|---|---|---|---|
| battery current at ratio 0.75, Isc 1 mA, into 4.2 V | 418.1 uA | 422.1 uA | 413.9 uA | at least 300 uA | pump_pm |
| battery current at ratio 0.56, Isc 0.5 mA | 133.3 uA | 132.6 uA | 131.6 uA | at least 100 uA | pump_spm |
| battery current at ratio 0.32, Isc 0.25 mA | 39.0 uA | 38.8 uA | 38.0 uA | at least 30 uA | pump_sm |
| mode chosen at ratios 0.75, 0.56, 0.32 (gain) | 2, 3, 5 | 2, 3, 5 | 2, 3, 5 | 2, 3, 5 | pump_pm, pump_spm, pump_sm |
| controller current | 14.8 uA | 12.1 uA | 20.0 uA | at most 20 uA at tt | pump_pm |
| pump efficiency at ratio 0.75 | 75.7% | 77.4% | 73.9% | | pump_pm |
| array voltage while pumping at ratio 0.75 | 2.32 V | 2.29 V | 2.35 V | | pump_pm |
| edges of decided and of each mode register, every pump run | 1 | 1 | 1 | at most 1 | pump_* |
| edges of decided and the mode registers before the first window closes | 0 | 0 | 0 | none | pump_* |
| current into the IP in the window, largest 50 ns average (pm, spm, sm) | 0.01, 0.03, 0.03 uA | 0.002, 0.014, 0.014 uA | 0.02, 0.09, 0.08 uA | at most 10 uA | pump_* |
| largest top-plate excursion above vout, four cells (spm, sm) | 0.08, 0.21 V | 0.10, 0.37 V | 0.09, 0.10 V | at most 0.4 V | pump_spm, pump_sm |
| charge-stop threshold | 4.229 V | 4.235 V | 4.214 V | 4.15 to 4.25 V | charge_stop |
| charge-stop threshold, 20 mismatch samples | 4.204 to 4.235 V | | | 4.15 to 4.25 V | charge_stop |
| largest comparator offset after trim, 20 samples | 2.79 mV | | | at most 10 mV | offset |
| sample buffer phase margin (A1, A2) | 74.2, 83.8 deg | 75.2, 84.5 deg | 72.4, 82.7 deg | at least 60 deg | sh_loop |
| bias settled and reset released after the supply ramp | 2.6 us | 3.1 us | 2.1 us | at most 10 us | startup |
| Voc 4.0 V, Isc 1 mA, battery 2.75 V: gain, switch-well forward bias | 2, 0.00 V | 2, 0.00 V | 2, 0.00 V | 2, at most 0.3 V | r2_window |
| battery current with vdd absent, largest | 0.04 uA | 0.01 uA | 0.34 uA | at most 1 uA | dr1_novdd |
| lowest top plate or vin after a 10 us loss of vdd, one cell | -0.24 V | -0.17 V | -0.27 V | at least -0.3 V | r4_brownout |
| charge-stop threshold with vbsns open on the internal pull-up | 4.235 V | 4.236 V | 4.215 V | 4.15 to 4.25 V | r9_open_sense |
| model against transistors, battery current at ratio 0.75 | 0.07% | 0.02% | 0.10% | at most 15% | model |
| efficiency at ratio 0.75 (model) | 76.5% | 78.2% | 74.6% | at least 50% (stretch) | model |
| output resistance of one drawn cell, fitted | 4.09 kOhm | 3.71 kOhm | 4.51 kOhm | at most 7.5 kOhm | model |
| one drawn cell at vsa 2.36 V into 4.2 V | 96.8 uA | 113.4 uA | 81.0 uA | at least 75 uA | cell_pm |
| charge drawn back from the battery pin per period, one cell | 1.62 pC | 0.84 pC | 1.76 pC | at most 1 pC | cell_pm |
| top-plate excursion above vout and below vin, one cell | 0.11, 0.09 V | 0.12, 0.09 V | 0.11, 0.09 V | at most 0.4 V | cell_pm |

The drawn cell passes DRC (the kit's KLayout deck and Magic) and LVS in `signoff run
signoff/rcp_cell.toml`, and covers 68,300 um2 with its 24 flying-capacitor units of 30 um. The trim
logic passes its self-checking testbench and its reset test, and its OpenROAD flow routes with no
violation and positive slack at the slow and fast corners after a 5% derate at a 200 ns clock.

![rcp_cell layout](doc/rcp_cell_layout.png)

CPU time of one run, one thread, from the CI run that made the table:

| bench | CPU each | runs in CI |
|---|---|---|
| pump_pm, pump_spm, pump_sm | 30 to 49 min | 9 |
| r2_window | about 8 min | 3 |
| charge_stop, r9_open_sense | about 1 min | 23 and 3, and 3 under the planted divider fault |
| model (cell fit, four-cell pump, model) | about 1 min | 3, and 3 under the planted capacitor fault |
| offset | about 1 min | 20 |
| cell_pm, r4_brownout | about 25 s | 3 each, and 3 of cell_pm on the drawn cell alone |
| startup, dr1_novdd, sh_loop | 2 to 15 s | 3 each |
| trim logic testbenches, OpenROAD flow | under 1 s, about 90 s | 1 each |

The whole-circuit runs were timed in CI with eight of them sharing the 8 cores (ngspice's elapsed
time of each run); an idle core runs one faster. The clean-clone `.ci/run` of commit eb5f61e took 74
minutes of wall time and 410 CPU-minutes on 8 cores, the signoff run of the charger 72 minutes of it,
against the 150 CPU-minutes and 30 minutes that the project aims at (signoff/pending). Two recorded
whole-circuit runs shared the machine with it for its first 30 minutes. The run of c9bfc4e, whose
whole-circuit decks used chgtol 1e-13, took 43 minutes and 250 CPU-minutes; that setting was dropped
(doc/notes.rst).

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
windows at low Isc, the four cells forced to serial mode), `make convergence` runs the whole-circuit
benches at every corner at the tolerances that ngspice sets and at trial tolerances and compares every
figure, `make charge-stop-runs` runs the whole circuit with the battery at and above the
charge stop, `make model-records` runs the real-number model over the array, light and battery
ranges on parameters fitted at tt, `make datasheet` makes the datasheet's table and plots from a finished
signoff run, and `make crossings` runs the block benches at the crossings of the ranges and the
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
