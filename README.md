# isslightpump

isslightpump charges a single Li-ion cell to 4.2 V from a small solar array. It is a reconfigurable
switched-capacitor charge pump on SKY130, built from four cross-coupled voltage-doubler cells that are
connected in parallel (gain 2), serial-parallel (gain 3) or serial (gain 5). The mode follows fractional
open-circuit-voltage sampling: every 10 ms the pump stops for a 10 us window, the array settles to its
open-circuit voltage Voc, a sample-and-hold takes k·Voc (k = 0.8), and two latched comparators compare it
with 0.44 and 0.66 of the battery voltage. A third comparator stops the pump clock at the charge-stop
threshold near 4.22 V. At power-up a small logic block trims the offset of each comparator and only then
releases the pump clock.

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
       div_array   rcp_clkgen ◄── full     rcp_decode ◄── hi, lo                  div_battery
            │ vk        ▲ clk, ready, decided  ▲ smp                               │ t66 t44 tld
          rcp_sh ── vkh ───────────────────► rcp_cmp (hi) ◄── t66 ────────────────┤
                       └───────────────────► rcp_cmp (lo) ◄── t44 ────────────────┤
                                     full ◄─ rcp_cmp (ld) ◄── tld ────────────────┘
                                                   ▲ tref ◄── div_ref ◄── vref 1.2 V
        rcp_trim (SystemVerilog) ── trim codes, cal ──► three rcp_cmp
        rcp_bias, rcp_por ──► every controller block        clk 5 MHz, smp 100 Hz, vdd 1.8 V
```

## Results

Figures from `signoff run signoff/isslightpump.toml` in CI, at tt (1.8 V, 27 C), ss_cold (ss, 1.71 V,
-40 C) and ff_hot (ff, 1.89 V, 85 C). The doubler cells are the drawn rcp_cell, extracted with its
capacitance (extracted); the rest of the circuit is schematic. Mismatch rows are 20 samples with
fixed seeds at tt. The real-number model is not built yet.

RESULTS_TABLE

The drawn cell passes DRC (the kit's KLayout deck and Magic) and LVS in `signoff run
signoff/rcp_cell.toml`, and covers 68,300 um2 with its 24 flying-capacitor units of 30 um. The trim
logic passes its self-checking testbench and its reset test, and its OpenROAD flow routes with no
violation and positive slack at the slow and fast corners after a 5% derate at a 200 ns clock.

![rcp_cell layout](doc/rcp_cell_layout.png)

CPU time of one run, one thread, from the CI run that made the table:

CPU_TABLE

## Use

The whole-circuit testbench at the typical corner (power-up, trim, one sampling window and 30 us of pumping
at a ratio of 0.75), printing its figures:

    make pump_pm

The tests, as CI runs them (the measurement scripts under pytest and the trim logic's own testbenches):

    make test

`make BENCH CORNER=ss_cold` runs any bench at another corner, and `bash .ci/run` runs everything that CI runs.
`make layout` draws the doubler cell into build/layout/, `make records` runs the design-review cases that
are too long for CI (two windows with a mode change, a window at Voc 4.0 V after pumping into 2.75 V, two
windows at low Isc), and `make crossings` runs the block benches at the crossings of the ranges and the
whole circuit at the ends of the array and battery ranges. Their figures are kept in
doc/design_review.rst.

## Tools

The project needs `signoff`, the sign-off command of this design environment, with ngspice 45 (with
XSPICE and Icarus co-simulation), Icarus Verilog 13, the SKY130 PDK under `$PDK_ROOT` and, for the trim
logic's flow, OpenROAD-flow-scripts under `$FLOW_HOME`, and Magic for the drawn cell. Python 3 with numpy and pytest runs the
measurement scripts; `.ci/run` installs them from the Debian packages where they are missing.

Only a run of `signoff run` on a configuration of signoff/ whose last line is SIGNOFF PASS is signed off.
Every requirement that is not met yet is listed with its reason in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| design/ | one SPICE subcircuit a block |
| layout/ | the Magic script that draws rcp_cell, and the script that pictures it |
| rtl/ | the start-up trim search and its co-simulation wrapper |
| bench/ | ngspice testbenches and their Python measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, logic testbenches, test cases and planted faults |
| doc/ | design review, design notes, layout picture |
