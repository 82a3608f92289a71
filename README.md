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

Schematic simulations from `signoff run signoff/isslightpump.toml`, at tt (1.8 V, 27 C), ss_cold (ss,
1.71 V, -40 C) and ff_hot (ff, 1.89 V, 85 C). Mismatch rows are 20 samples with fixed seeds at tt. No
figure comes from an extracted layout yet, and the real-number model is not built yet.

| figure | tt | ss_cold | ff_hot | limit | bench |
|---|---|---|---|---|---|
| battery current at ratio 0.75, Isc 1 mA, into 4.2 V | 445.6 uA | 448.1 uA | 443.2 uA | at least 300 uA | pump_pm |
| battery current at ratio 0.56, Isc 0.5 mA | 144.8 uA | 146.1 uA | 143.1 uA | at least 100 uA | pump_spm |
| battery current at ratio 0.32, Isc 0.25 mA | 41.1 uA | 39.9 uA | 41.5 uA | at least 30 uA | pump_sm |
| mode chosen at ratios 0.75, 0.56, 0.32 (gain) | 2, 3, 5 | 2, 3, 5 | 2, 3, 5 | 2, 3, 5 | pump_pm, pump_spm, pump_sm |
| controller current | 12.5 uA | 9.8 uA | 17.6 uA | at most 20 uA at tt | pump_pm |
| pump efficiency at ratio 0.75 | 79.5% | 81.1% | 77.8% | | pump_pm |
| array voltage while pumping at ratio 0.75 | 2.36 V | 2.32 V | 2.39 V | | pump_pm |
| charge-stop threshold | 4.229 V | 4.235 V | 4.214 V | 4.15 to 4.25 V | charge_stop |
| charge-stop threshold, 20 mismatch samples | 4.204 to 4.235 V | | | 4.15 to 4.25 V | charge_stop |
| largest comparator offset after trim, 20 samples | 2.64 mV | | | at most 10 mV | offset |
| sample buffer phase margin (A1, A2) | 74.2, 83.8 deg | 75.2, 84.5 deg | 72.4, 82.7 deg | at least 60 deg | sh_loop |
| bias settled and reset released after the supply ramp | 2.6 us | 3.2 us | 2.1 us | at most 10 us | startup |
| battery current with vdd absent, largest | 0.015 uA | 0.004 uA | 0.36 uA | at most 1 uA | dr1_novdd |
| charge returned from vout per period, one cell | 0.31 pC | 0.20 pC | 0.43 pC | at most 1 pC | cell_pm |

The trim logic passes its self-checking testbench (562 checks in 62 cases) and its reset test, and its
OpenROAD flow routes with no violation, with 137.4 ns setup and 0.95 ns hold slack at the slow corner and
139.1 ns and 0.11 ns at the fast one, after a 5% derate at a 200 ns clock.

CPU time of one run at tt, one thread: pump_pm, pump_spm and pump_sm about 24 min each, charge_stop
50 s, offset 53 s, cell_pm 22 s, startup 12 s, dr1_novdd 4 s, sh_loop 2 s, the logic testbenches under
1 s and the flow about 90 s. The whole `signoff run` takes about 52 minutes on 8 cores.

## Use

The whole-circuit testbench at the typical corner (power-up, trim, one sampling window and 30 us of pumping
at a ratio of 0.75), printing its figures:

    make pump_pm

The tests, as CI runs them (the measurement scripts under pytest and the trim logic's own testbenches):

    make test

`make BENCH CORNER=ss_cold` runs any bench at another corner, and `bash .ci/run` runs everything that CI runs.

## Tools

The project needs `signoff`, the sign-off command of this design environment, with ngspice 45 (with
XSPICE and Icarus co-simulation), Icarus Verilog 13, the SKY130 PDK under `$PDK_ROOT` and, for the trim
logic's flow, OpenROAD-flow-scripts under `$FLOW_HOME`. Python 3 with numpy and pytest runs the
measurement scripts; `.ci/run` installs them from the Debian packages where they are missing.

Only a run of `signoff run signoff/isslightpump.toml` whose last line is SIGNOFF PASS is signed off.
Every requirement that is not met yet is listed with its reason in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| design/ | one SPICE subcircuit a block |
| rtl/ | the start-up trim search and its co-simulation wrapper |
| bench/ | ngspice testbenches and their Python measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, logic testbenches, test cases and planted faults |
| doc/ | design review, design notes |
