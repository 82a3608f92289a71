isslightpump datasheet
======================

isslightpump is a reconfigurable switched-capacitor charger on SKY130 that charges a single Li-ion
cell from a small solar array. Four cross-coupled voltage-doubler cells (rcp_cell) are connected in
parallel (gain 2), serial-parallel (gain 3) or serial (gain 5). The gain follows fractional
open-circuit-voltage sampling. Every 10 ms the pump stops for a 10 us window, the array settles to
its open-circuit voltage Voc, a sample-and-hold takes k·Voc with k = 0.8, and two latched comparators
compare it with 0.66 and 0.44 of the battery voltage. A third comparator stops the pump clock at the
charge-stop threshold. At power-up the sequencing logic (rcp_logic) trims the offset of each
comparator and only then releases the pump clock.

The circuit follows the published design "Sunlight-variation-adaptive charge pump circuit with
self-reconfiguration for small-scale solar energy harvesting" (IEICE Electronics Express),
sections 2 and 3.

Block diagram
-------------

::

    array                                                              battery
    Isc, Voc --+-- vsa ------------------------------+             +-- vbat ------------------+-- vbsns
    470 pF     |                                     |             |                          |
               |      +------------- rcp_pump -------+-------------+-----------+              |
               |      |  rcp_cell0 -- rcp_cell1 -- rcp_cell2 -- rcp_cell3      |              |
               |      +----^ phase, park ---------^ en_in/ser/out[3:0] --------+              |
               |           |                      |                                           |
          div_array       rcp_logic (SystemVerilog) <-- clk, smp, hi, lo, full        div_battery
               | vk                                                                     | t66 t44 tld
             rcp_sh -- vkh ------------------> rcp_cmp (hi) <-- t66 --------------------+
                          +------------------> rcp_cmp (lo) <-- t44 --------------------+
                                      full <-- rcp_cmp (ld) <-- tld --------------------+
                                                     ^ tref <-- div_ref <-- vref 1.2 V
           rcp_logic -- trim codes, cal, comparator clocks --> three rcp_cmp
           rcp_bias, rcp_por --> every controller block

.. list-table::
   :header-rows: 1
   :widths: 14 20 66

   * - block
     - devices
     - function
   * - rcp_cell
     - g5v0d10v5, cap_mim_m3_1
     - One doubler with two 20 pF flying capacitors of 12 MIM units each, its three reconfiguration
       switches (S_in, S_ser, S_out) with their level shifters, the plate drivers and the rail
       selector vh = max(vsa, vbat). The cell is drawn in Magic.
   * - rcp_pump
     - wiring
     - Four cells. Cell 0 takes its series input from vsa and cell 3 from cell 2.
   * - rcp_logic
     - SystemVerilog, 1.8 V kit cells
     - The sequencing logic and the start-up trim in one synthesised block: window synchroniser,
       mode strobe, mode registers, charge-stop latch, live-check latch, decided flag, the twelve
       switch enables, and the glitch-free pump clock gate, enabled by ready and decided and not
       halt (the window, the charge stop or the live check) and taken on the falling clk edge, which
       drives phase and park to the four cells. It strobes all three comparators on every rising
       clk edge during the trim and at the end of each window after it, the mode pair also on one
       rising edge in 16 while the pump runs (the live check), and stops the trim's clock once
       ready.
   * - rcp_sh
     - 1.8 V, MIM
     - Sample buffer A1, sample switch, 1 pF hold capacitor and hold buffer A2 (vkh).
   * - rcp_cmp
     - 1.8 V
     - Preamp, StrongARM latch and set-reset latch, with a 5-bit trim DAC of -58 to +62 mV in 3.75 mV
       steps, balanced on code 16. Three are used (hi, lo, ld); lo is also the live check while the
       pump runs, its input switched in rcp_ctrl from vkh to the array tap of the latched gain.
   * - div_array, div_battery, div_ref
     - res_xhigh_po
     - vk = 0.16·vsa and the live-check taps 0.1692, 0.2538 and 0.4231 of vsa, taps
       t66 = 0.132·vbsns, t44 = 0.088·vbsns and tld = 0.2·vbsns, and tref = 0.844 V from vref.
   * - rcp_bias, rcp_por
     - 1.8 V
     - Beta-multiplier current reference and power-on reset.
   * - rcp_sense
     - res_xhigh_po
     - 20 kOhm pull-up from vbat to vbsns, so that an open sense input still stops the charge.

Pins
----

The IP is the subcircuit rcp_top (design/rcp_top.spice) with rcp_logic, which the benches
co-simulate from its RTL or run as its routed netlist of kit cells. The logic interface pins of
rcp_top connect rcp_logic through kit cells (bench/logic_io.inc).

.. list-table::
   :header-rows: 1
   :widths: 22 12 16 50

   * - pin
     - direction
     - range
     - function
   * - vsa
     - power in
     - 0 to 4.0 V
     - Array node and pump input, with 470 pF on the board
   * - vbat
     - power out
     - 2.75 to 4.2 V
     - Pump output to the cell
   * - vbsns
     - analog in
     - 2.75 to 4.2 V
     - Battery sense (Kelvin), top of div_battery, 20 kOhm to vbat inside the IP
   * - vref
     - analog in
     - 1.2 V
     - Reference from the chip, source impedance up to 1 kOhm
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
     - Controller supply and ground
   * - clk
     - digital in
     - 5 MHz
     - Pump and logic clock, into rcp_logic
   * - smp
     - digital in
     - 100 Hz
     - Sampling clock, high for the 10 us window
   * - ready
     - digital out
     -
     - Trim finished, pump clock may run
   * - mode1, mode0
     - digital out
     -
     - Latched mode (mode[1] ratio above 0.66, mode[0] above 0.44)
   * - full
     - digital out
     -
     - Charge stop active
   * - rst_n
     - digital out
     -
     - Power-on reset to rcp_logic and the cells
   * - cmp_hi, cmp_lo, cmp_ld
     - digital out
     -
     - Comparator decisions to rcp_logic (cmp_ld is full)
   * - trim_ready
     - digital in
     -
     - ready from rcp_logic, buffered out as ready
   * - mode1_l, mode0_l
     - digital in
     -
     - Mode registers of rcp_logic, buffered out as mode1 and mode0
   * - clk_mode, clk_ld
     - digital in
     -
     - Clocks of the mode comparators and of the charge-stop comparator
   * - phase, park
     - digital in
     -
     - Pump clock and park to the four cells
   * - en_in0..3, en_ser0..3, en_out0..3
     - digital in
     -
     - Switch enables of the mode table
   * - cal
     - digital in
     -
     - Trim in progress, shorts each comparator input to its reference side
   * - c_hi4..0, c_lo4..0, c_ld4..0
     - digital in
     -
     - Trim codes of the three comparators

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - array open-circuit voltage Voc
     - 1.3 to 4.0 V
   * - battery voltage
     - 2.75 to 4.2 V
   * - supply vdd
     - 1.71 to 1.89 V
   * - supply ramp
     - vdd at 1.71 V within 1 us, before rst_n rises; the offset and charge-stop figures are for
       this ramp
   * - junction temperature
     - -40 to 85 C
   * - pump clock clk
     - 5 MHz
   * - sampling clock smp
     - 100 Hz, high for 10 us
   * - reference vref
     - 1.2 V

The corners of the sign-off configurations are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C,
high resistors and capacitors) and ff_hot (ff, 1.89 V, 85 C, low resistors and capacitors).

Modes
-----

The ratio is k·Voc/Vbat with k = 0.8. The mode comparators decide on the sampled k·Voc against taps
of the battery sense, so the thresholds are fixed fractions of vbsns.

.. list-table::
   :header-rows: 1

   * - mode
     - gain
     - ratio
     - mode[1], mode[0]
     - en_in, cells 0 1 2 3
     - en_ser
     - en_out
   * - parallel
     - 2
     - above 0.66
     - 1, x
     - 1 1 1 1
     - 1 0 0 0
     - 1 1 1 1
   * - serial-parallel
     - 3
     - 0.44 to 0.66
     - 0, 1
     - 1 0 1 0
     - 1 1 0 1
     - 0 1 0 1
   * - serial
     - 5
     - below 0.44
     - 0, 0
     - 1 0 0 0
     - 1 1 1 1
     - 0 0 0 1
   * - window, or not yet decided
     -
     -
     -
     - 0 0 0 0
     - 0 0 0 0
     - 0 0 0 0

S_in connects vsa to a cell's vin, S_ser the previous cell's vout to vin, and S_out vout to vbat.
The S_ser of cell 0 is in parallel with its S_in. A switch is on with its gate at vss and off with
its gate at vh. Every switch gate is held at vh from the vh side until a level-shifted rst_n
releases it, so the switches stay off while vdd is absent or low.

Operation
---------

Start-up and sampling sequence
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The battery is present before vdd. rcp_por releases rst_n once vdd passes the trip that its
divider sets near 1.5 V and the bias is up, so on a supply ramp slower than the 1 us of the
testbenches the trim runs below 1.71 V. The trim in rcp_logic sets cal, shorts each comparator
input to its reference side and runs five successive approximation steps of two clk cycles each.
ready rises 13 clk cycles after rst_n, mode strobes are ignored until then, and the trim's clock
stops once ready is high.

At each rise of smp the pump clock stops with both bottom plates of every cell parked low, decided
is cleared and every switch turns off. The array settles towards Voc and A1 tracks vk onto the hold
capacitor. At the fall of smp the sample switch opens and the two mode comparators are strobed once.
The mode registers load one clk after the strobe and decided rises one clk later, so the enables
only ever turn on from all-off. The pump clock then runs until the next window or until the
charge stop.

.. list-table::
   :header-rows: 1

   * - phase
     - testbench time
     - events
   * - power-up
     - 0 to 2 us
     - vdd ramps in 1 us with the battery on, bias starts, rst_n rises
   * - trim
     - until ready
     - cal high, five SAR steps for each comparator, ready rises
   * - window
     - 5.55 to 15.55 us
     - smp high, pump stopped and parked, switches off, vsa settles to Voc
   * - decision
     - 15.55 to 16.5 us
     - strobe, mode registers, decided, switches take the new mode
   * - pumping
     - to 46 us
     - clock released, comparators idle until the next window

.. figure:: datasheet_sequence.png

   Start-up and window of pump_pm (ratio 0.75, Isc 1 mA, into 4.2 V) at tt, from the waveforms of
   the signoff run named in the figure. The circuit is the schematic with the extracted rcp_cell.
   The window is shaded, and the battery current is averaged over one clk period.

Light drop
~~~~~~~~~~

While the pump runs, the low comparator is the live check: rcp_ctrl puts on its input the array
tap of the latched gain G (div_array: 0.1692, 0.2538 or 0.4231 of vsa for G = 2, 3 or 5) in place
of the held k·Voc, and rcp_logic strobes it on one rising clk edge in 16 (3.2 us). The tap crosses
t44 = 0.088·vbsns where G·vsa = 1.04·vbat, 4% above the point where the cells start to pass charge
back. A low reading stops the pump by the same path as the charge stop, switches off, until the
next window decides again. In r6_light_drop (ratio 0.75, Isc falling from 1 mA to 50 uA at 30 us)
the pump stopped 2.3 us after the drop, and the battery then lost 0.39 to 0.48 uA on average to
the end of the 100 us run over the three corners (row r6_light_drop, at least -1 uA).

Charge stop
~~~~~~~~~~~

The charge-stop comparator compares tld = 0.2·vbsns with tref. Its threshold is centred at 4.220 V
with the trim code at its ideal value, to leave room for mismatch inside the limit. After the trim
it is strobed with the mode comparators at the end of each window, while the pump is stopped, and
its output, read one clk later, sets the stop latch in rcp_logic. The stop parks the pump clock and clears decided
one clk later, so every switch turns off by the same path as at a window, and it lasts until the
next window clears it. The pump therefore stops at most once a window, and the hysteresis of the
stop is in time (one window period) rather than in voltage: after each window the comparator is
read again, and the pump restarts only if the battery has fallen below the threshold. The pin
full is the comparator's output, ahead of the latch. Since the comparator is never read while the
pump runs, the stop acts up to one window period (10 ms) after the battery reaches the threshold,
and at the threshold that it has with the battery quiet: with the battery raised by 2 mV in each
pumping interval (d5_ramp) the first window to set the stop read 4.2195 V at tt and 4.2175 V at
ss_cold, against quiet thresholds of 4.2195 and 4.2177 V (trtol 1 and a 5 ns step, before the live
check; with it, within 2 mV at every corner). The threshold
holds from -40 to 85 C on one start-up trim: trimmed at one end of the range and used at the
other, it lies between 4.2085 and 4.2333 V over the three corners (rows r7_cold_trim_hot and
r7_hot_trim_cold).

``make charge-stop-runs`` (schematic with the extracted rcp_cell, tt, records outside CI):

.. list-table::
   :header-rows: 1

   * - battery, array
     - stops per 20 us
     - battery current after the window
   * - 4.229 V (the tt threshold), Voc 3.94 V, Isc 1 mA
     - 0.66 (one, 0.4 us after the start)
     - -0.20 uA
   * - 4.30 V, Voc 3.94 V
     - 0, never started
     - -0.20 uA
   * - 4.30 V, Voc 2.94 V
     - 0, never started
     - -0.25 uA
   * - 4.30 V, dark
     - 0, never started
     - -0.25 uA

Electrical characteristics
--------------------------

The table below is generated by ``make datasheet`` (doc/datasheet.py) from the output of
``signoff run`` on both configurations: signoff/isslightpump.toml (kind models) and
signoff/rcp_cell.toml (kind analog, the drawn doubler cell). Its first line names the run folder.
Each figure is given at every corner that its row applies to. Mismatch rows give the least and
greatest of their 20 fixed-seed samples at tt. The status column is signoff's verdict, and a row that
stands in signoff/pending reads "not met, pending". The efficiency row is a stretch row and gates
nothing.

The generated table and the three plots committed with this text (doc/datasheet_rows.rst,
doc/datasheet_sequence.png, doc/datasheet_ratio.png, doc/datasheet_modes.png) were made from the
output of a clean-clone ``.ci/run`` of commit eb5f61e, copied to build/signoff, and from
``make model-records`` at tt on the same commit. They are regenerated, not edited.

.. include:: datasheet_rows.rst

Source of each figure
~~~~~~~~~~~~~~~~~~~~~

The column "simulated on" says what produced each figure.

.. list-table::
   :header-rows: 1

   * - source
     - rows
   * - schematic, extracted rcp_cell
     - Every bench of signoff/isslightpump.toml that holds the doubler cell (pump_pm, pump_spm,
       pump_sm, pump_gates, r2_window, dr1_novdd, cell_pm, r4_brownout). rcp_cell has its layout and
       extracted keys in that configuration, so these benches simulate the cell's own Magic
       extraction with its capacitance and its parallel fingers merged, and the rest of the circuit
       as schematic, with junction areas and estimated wire loads. The sequencing logic is its RTL
       co-simulated under Icarus, except in pump_gates, which runs its routed netlist of kit cells
       with the wire capacitance of the flow's extraction. Kit cells that a bench names come from
       their extracted layout.
   * - schematic
     - Block benches that hold no doubler cell (charge_stop, offset, sh_loop, startup).
   * - extracted layout
     - The row of signoff/rcp_cell.toml, where the drawn cell alone is judged after DRC and LVS.
   * - model, on parameters from the extracted rcp_cell
     - The rows of the model bench (model/bench.py). It characterises one extracted cell and the
       four-cell pump forced to serial-parallel and serial mode, runs the pump forced to each mode on
       transistors at the conditions of pump_pm, pump_spm and pump_sm, and runs the real-number model
       (model/rcp_model.sv) on the extracted parameters at the same three conditions.
   * - RTL in Icarus, OpenROAD flow
     - The rows of rcp_logic's self-checking testbench, its reset test and its routed flow.

Real-number model
-----------------

The model plots come from ``make model-records``, which runs the model bench at one corner and the
model over Voc from 1.3 to 4.0 V, Isc of 0.25, 0.5 and 1 mA and a battery of 2.75, 3.6 and 4.2 V
(build/model/records.tt.txt at tt), and over the ratio with each mode forced and in the mode that
it chooses (build/model/ratio.tt.txt). Their curves are model figures; the open circles of the
ratio plot are whole-circuit runs on transistors. Row model_agreement holds the model against the
transistors at ratio 0.75 in parallel mode; the model bench also prints its error in
serial-parallel and serial mode at the conditions of pump_spm and pump_sm (model_error_spm_pct,
model_error_sm_pct), and ``make model-records`` its error at Voc 1.3 V against the crossings
(build/model/voc13.tt.txt).

The model's three comparators are instances of model/rcp_cmp_model.sv: a latched decision on each
rising clock edge from the signal, an input-referred offset and the five-bit trim (3.75 mV a code,
centred on code 16, half a step more under cal), 30 ns after the edge, and random when the code or cal changed less
than 60 ns before it. In rcp_model each has no offset and keeps code 16, where the DAC balances; the
logic's self-checking bench (tests/logic/tb_rcp_logic.sv) drives rcp_logic with the same three
instances at the offsets of its cases.

.. figure:: datasheet_ratio.png

   Battery current and efficiency against the ratio 0.8·Voc/Vbat, as Figure 5 of the published
   design: the model with each mode forced (gain 2, 3 and 5) and in the mode that it chooses, one
   Isc and battery voltage a panel, and the whole-circuit runs at tt over them (pump_pm, pump_spm,
   pump_sm, and the crossings of ``make crossings-whole`` where they were run). The dotted lines are
   the thresholds 0.44 and 0.66.

.. figure:: datasheet_modes.png

   Gain chosen by the model over Voc and battery voltage, for each Isc, with the ratio in each cell.

Layout
------

rcp_cell is drawn by layout/rcp_cell.tcl from the kit's generators (``make layout``). The two flying
capacitors are interleaved unit by unit from 24 MIM units of 30 um, and the cross-coupled pairs are
placed common-centroid. DRC (the kit's KLayout deck and Magic) and LVS are checks of
``signoff run signoff/rcp_cell.toml``.

.. figure:: rcp_cell_layout.png

   Layout of rcp_cell.

Crossings
---------

``make crossings`` runs each block's shortest bench at the crossings of the specification's ranges
and the whole circuit at the ends of the array and battery ranges, outside CI. The cases and their
figures are kept in the Crossings section of doc/design_review.rst. Every block works at every
crossing. The only row missed there is dr2_pin_charge, as at the corners, and the top plates in
serial mode into a 2.75 V battery at Voc 1.3 V rise beyond the 0.4 V held at 4.2 V (Open items,
r3_serial_top_plate).

Design-review cases
-------------------

Each case of doc/design_review.rst is covered by a row of the table above or by a recorded run.

.. list-table::
   :header-rows: 1
   :widths: 10 40 50

   * - case
     - subject
     - row or run
   * - DR1
     - battery drain with vdd absent
     - dr1_battery_leak
   * - DR2
     - charge returned through the PMOS pair
     - dr2_pin_charge (pending)
   * - DR3
     - clock drive at low vsa, ss, -40 C
     - sm_current, ``make crossings`` at Voc 1.3 V
   * - DR4
     - mode change between windows, window during trim
     - dr4_sp, dr4_ps, dr4_trim in ``make records``
   * - DR5
     - window at Voc 4.0 V after pumping
     - r2_wells, r2_junctions, dr5_window in ``make records``, sr1_burst_selector (pending)
   * - DR6
     - low Isc in the window
     - dr6_isc250, dr6_isc100 in ``make records``, r6_light_drop
   * - DR7, R1
     - CPU time of the whole-circuit runs
     - dr7_cpu_budget (pending)
   * - DR8
     - charge-stop centre and mismatch
     - charge_stop, charge_stop_mismatch
   * - DR9
     - controller current
     - controller_current
   * - DR10
     - serial-mode operating point
     - sm_current
   * - SR1
     - top-plate excursion
     - sr1_top_plate_over, sr1_top_plate_under, sr1_burst_pairs and sr1_burst_switches (pending)
   * - SR2
     - pump rows on the extracted cell
     - cell_current, and the layout key of rcp_cell in signoff/isslightpump.toml
   * - R2
     - initial solution at Voc 4.0 V into 2.75 V
     - r2_mode, r2_wells, r2_junctions, r2_start, and start_* for every short bench
   * - R3
     - top plates in the stepped-up modes
     - r3_spm_top_plate, r3_sm_top_plate, r3_serial_top_plate (pending)
   * - R4
     - brown-out while pumping
     - r4_lowest_node, r4_whole in ``make records``, r4_whole_junctions (pending)
   * - C5
     - hold pull-up current from the battery
     - dr1_battery_leak
   * - R8
     - Voc 1.3 V at ss_cold
     - ``make crossings``, part crossings-whole
   * - R11
     - sequence of the whole-circuit runs
     - r11_* rows
   * - R9
     - open battery sense
     - r9_open_sense (rcp_sense, a 20 kOhm pull-up from vbat to vbsns)
   * - R5
     - charge stop at and above the threshold
     - ``make charge-stop-runs`` (stop latch until the next window, switches off)
   * - R6, R7
     - light drop, trim over temperature
     - r6_light_drop, r6_decided, r7_cold_trim_hot, r7_hot_trim_cold
   * - D5
     - charge stop under pumping
     - d5_pumping_stops, d5_ramp_stop, d5_ramp_pumped (d5_ramp, every corner)

Open items
----------

Every requirement that is not met yet stands in signoff/pending with its reason. The list below
summarises it. Rows of the table above that are named there read "not met, pending".

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - item
     - reason
   * - dr2_pin_charge
     - The charge returned at the battery pin each period includes the parasitic capacitance of the
       drawn cell, and exceeds the limit at tt and ff_hot.
   * - sr1_burst_pairs, sr1_burst_switches
     - At the first edges of a burst from a high vsa a top plate climbs a PMOS threshold above vin,
       and the pairs' drains and the switch wells are forward biased beyond 0.3 V.
   * - sr1_burst_selector
     - The two-PMOS selector leaves vh below the higher rail while vsa and vbat are within a
       threshold of each other, and its own sources carry the difference.
   * - r3_serial_top_plate
     - In serial mode at Voc 1.3 V into a 2.75 V battery the top plates exceed the 0.4 V held at
       4.2 V at tt and ss_cold.
   * - r4_whole_junctions
     - After a loss of vdd while pumping the pairs' drains and vh are forward biased beyond 0.3 V,
       although no node falls below -0.3 V.
   * - d6_model_low_voc
     - At Voc 1.3 V and ss_cold the model gives 16 to 29% more current than the whole circuit.
   * - offset_mismatch_ff_hot
     - One of 20 mismatch samples of the offset bench at ff_hot ends beyond 10 mV. On a slow vdd
       ramp the offset at ff_hot misses by more, since the trim then runs near the trip of rcp_por.
   * - kit_cells_in_schematics
     - Three kit inverters inside rcp_por and rcp_sh are simulated from the kit's netlist.
   * - dr7_cpu_budget
     - The signoff run exceeds its CPU budget: the whole-circuit decks run four times faster at
       trtol 7 and a 20 ns step, but pump_gates, the mismatch runs of offset and charge_stop, d5_ramp
       and r6_light_drop still take more than 150 CPU-minutes together.