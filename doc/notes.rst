Design notes
============

Each entry is a failure met while the blocks were designed, with its cause and the fix that was kept.
Figures come from schematic simulations at the corner named.

Bias and reset
--------------

Start-up pull-up never released
   The start-up pull-up of rcp_bias was a long PMOS with its gate on vss. It drew 540 nA, held the
   core away from its resistor-defined point and never turned off. The pull-up now has its gate on
   nbias and is two l = 20 um devices in series, so it turns off once the core conducts.

Slow bias settling that was not real
   With the default integration method the probe currents of the startup bench alternated by
   about 20% between time points at ss_cold, which read as slow settling. The benches of the bias
   use Gear integration and a 10 ns maximum step.

Bias overshoot at start-up
   With 0.8 pF on each bias line the currents overshot about seven times at start-up and took
   3 to 4 us to settle. The line capacitors are 0.2 pF, and the bias alone settles in 0.9 to 1.5 us.

Comparator bias unit read at the wrong corner
   The pending list held that a bias unit inside rcp_cmp carried about 351 nA at tt, so that each
   comparator drew about 2.4 uA. Those are the ff_hot figures: the bias_unit bench reads the tail
   unit at 247 nA at tt (reference branch 248 nA), 171 nA at ss_cold (172) and 352 nA at ff_hot
   (352), and the comparator at 1.71, 1.31 and 2.58 uA with the latch idle (2.09, 1.56 and
   3.11 uA strobed at 5 MHz). The copy is within 1.4% of the reference at every corner; the spread
   is the reference's own, n·Vt·ln 4 over a res_xhigh_po resistor (290 nA from temperature alone
   at tt and 85 C, 301 nA from the ff process, supply and low resistor corner at 27 C).

Reset trip point tied to the bias
   The first rcp_por compared a resistor current with the bias current, so its trip point spread
   widely over corners. Below about 1.4 V at ss_cold the bias core stops regulating, and a dip to
   1.2 V went unseen. The trip now comes from a resistor divider onto an NMOS gate, and the bias
   only sets the release delay.

Reset output at low supply
   Standard-threshold PMOS (about 1.17 V at ss, -40 C) cannot hold rst_n low while vdd is below
   about 1 V. With low-threshold PMOS in the reference and the output inverter, rst_n peaks at
   0.44 V during the 1 us ramp at ss_cold instead of 0.53 V.

Reset release delay
   The bias overshoot shortened the release delay to 0.5 us. The delay capacitor grew from 8 x 8 um
   to 12 x 12 um.

Buffer input range
   A standard-threshold PMOS input pair of rcp_buf could not accept 0.7 V at ss_cold. The pair is
   low-threshold, with a low-threshold NMOS mirror, so that it stays saturated with 0.2 V at the
   input at ff_hot.

Doubler cell
------------

Bulk-selector wells charged by vin spikes
   With only the two cross-coupled PMOS of the bulk selector, the wells of S_in and S_ser followed
   the peaks of vin and sat near 3.1 V with vsa at 2.5 V. The body effect of S_in then moved the
   operating point by about 15% from run to run. A third PMOS, gated by the switch gate, ties the
   well to the source while the switch is on, and the well now sits 15 mV above vsa.

Floating doubler nodes without a DC path
   With every switch off, vin, vout and the top plates have no DC path, and the operating point
   landed in junction breakdown with vin near -11 V. Weak 0.42/4 um devices now hold vin and vout
   near vsa and the top plates near vin until the cell is released by rst_n.

Transient stall at every sharp edge
   The kit's deep n-well diode models (parasitic pw2dn and ps2dn) stopped ngspice with "timestep too
   small" at the first plate edge with vsa at 3.94 V, and at the release of rst_n with a short
   maximum step. Without them the same cell bench runs in about 1 s. The deep n-well junctions are
   left out of the schematic, and the junction margins are read from the node voltages instead
   (sr1_top_plate_over and sr1_top_plate_under).

Clock level shifter rail
   The plan put the clock level shifter on max(vsa, vdd) from a two-PMOS selector. Such a selector
   conducts only when its two rails differ by more than the PMOS threshold (1.0 to 1.2 V), so over
   most of the operating range of vsa its output sits a diode drop below the higher rail. The
   shifter runs on vsa instead, with a latch of 2 um PMOS and 12 um NMOS that rises in about 5 ns at
   vsa 1.3 V. Its operation at vsa 4 V with a 1.71 V input is not simulated yet.

Rail selector dead zone
   The same limit applies to the vh selector. While vsa and vbat lie within a PMOS threshold of
   each other, vh sits 0.45 to 0.7 V below the higher rail (3.52 to 3.76 V in the DR1 run), and an
   off switch gate then has only about 0.45 V of margin. Reservoirs of 5 and 10 pF on vh and a
   20 um selector still left 0.88 to 0.97 V of forward bias on the selector's sources in a window
   after parallel pumping into 2.75 V (one cell). In bench/sr1_burst.sp (vsa 4.0 V, battery 4.2 V)
   the selector's sources reach 0.45 to 0.90 V of forward bias over the corners (extracted cell). No two-transistor selector closes this, because each device needs a
   threshold between the rails, and a diode-connected or always-on path from either rail leaves vh
   between them. Pulling the three switch gates up from their own sources
   (vsa, vprev, vbat) instead of vh while parked was tried on the soft-started cell, so that parking
   would draw nothing from vh: a gate above vh then forward biases its pull-up's drain into the vh
   well, dr1_novdd read 20 uA at ss_cold and the pairs in sr1_burst 0.65 V.

   A comparison of vsa and vbat inside the cell was then built, drawn and simulated, and is not
   kept yet. An NMOS pair with a PMOS mirror on vh and a second stage close one more PMOS from the
   higher rail once the cell is released; the tail and the second stage's load are long NMOS in
   series with their gates on vdd (270 to 290 nA a cell), so they draw nothing without vdd.
   sr1_burst_selector read 0.01 to 0.03 V at every corner on the extracted cell, and dr1_novdd
   at most 0.05 uA. Three forms failed elsewhere:

   * Second-stage output held high until release: at release the vsa side closed at once while
     the weak load pulled the output down over 0.7 us, so vsa and vbat were joined through vh. The
     whole circuit at Voc 4.0 V into 4.2 V drew about 100 pC from the battery at release, and at
     ss_cold 24.5 uA over 50 ns inside the first window (x_voc40_b42, make crossings).
   * Output held low from hold alone: without vdd and with vsa at 4.0 V above a 2.75 V battery,
     171 uA ran from vsa into the battery through vh (one cell, tt, schematic), and r2_window read
     0.70 V of forward bias at ss_cold.
   * Output held low only while vdd is up, with vout left without a discharge device and a 40 um
     vbat side: the one-cell brown-out improved (below), but r2_window read 0.31 V on a switch
     well at ss_cold, and the gate-level run's lo trim code came out one step from the
     co-simulated run's (gates_code_difference 32) in the clean-clone CI run of 8852c7f.

   It is not fixed (pending sr1_burst_selector).

Hold pull-up drew from the battery
   The stack that holds the release latch without vdd had its three gates on vdd, so it stayed on
   whenever vdd was up and fought the released latch with 190 to 260 nA a cell (tt, ss_cold and
   ff_hot at vh 4.2 V, one-device operating points). Its upper device is now diode-connected, which
   leaves 2 to 31 nA a cell once vdd is up and still 250 to 320 nA with vdd absent at vh 4.2 V.

Hold left halfway after a fast supply loss
   With the weaker stack, a 10 ns loss of vdd while pumping left hold at 2.2 to 2.7 V after 9 us,
   with vh at 3.4 V. The inverter that makes rel then conducted from vh, vh sagged, S_out was no
   longer fully off, and the cell drew 10 uA from the battery. An NMOS from relq to vss with its gate
   on hold now completes the latch once the stack has lifted hold past a threshold, and the same run
   draws 0.05 to 0.58 uA.

Plate driven below ground after a brown-out
   Park came only from vdd logic, so a supply loss in the middle of a phase left a bottom plate at
   vsa while the discharge devices pulled the top plates to vss. When vdd returned and park pulled
   that plate down, its top plate fell to -1.77 V and vin to -1.46 V (bench/r4_brownout.sp at tt,
   vsa 3.94 V). The park level shifter now also takes hold, so the plates are parked as soon as the
   latch holds, with or without vdd, and the discharge devices tie the top plates to vin inside the
   pair's p-well. The same run stays above -0.21 V at tt, ss_cold and ff_hot.

Current through parked plates
   With the plates parked and the switches of parallel mode on, the top plates settle near 3.3 V at
   vsa 2.5 V and both pairs conduct weakly, so about 28 uA flows from vbat into vsa. It lasts only
   while switches are on and the clock is stopped. It is not fixed yet.

Top plate above vout at the first edge of a burst
   A burst starts with the capacitors charged to vin, which S_in has brought to vsa. With vsa near
   Voc and the battery at 4.2 V the pair's PMOS sees only vin on its gate, so a rising top plate
   must climb a threshold above vin before it conducts. bench/sr1_burst.sp (one extracted cell, a
   quarter of the array at Voc 4.0 V into 4.2 V) reads 1.04 to 1.18 V on the pairs' drains and
   0.37 to 0.58 V on vout against vbat and vin against vh over the corners. A soft start was built
   and simulated, and is not kept. Its steps, with the largest excursion above vout at tt on the
   schematic:

   * Capacitors emptied while parked (top plates to vin through 10 um devices, vin to ground) and
     the switches held off by park: 0.77 V, because S_in closed within 15 ns and vin reached vsa
     before the first transfer.
   * S_in and S_ser gates pulled down through 0.42/8 um from a 1.8 V gate: 0.70 V. The gate
     crossed its threshold within 100 ns.
   * The same through two and four 0.42/20 um devices in series: 0.52 V, then 0.36, 0.34 and
     0.41 V at tt, ss_cold and ff_hot.
   * Four in series and a 0.3 pF PMOS capacitor on each gate, a fast pull-down of the gate to
     about vsa, and a plain pull-down in cells whose S_out is off: 0.20 to 0.25 V on the pairs and
     0.23 V at most on the wells on the extracted cell, every corner.

   The last form failed elsewhere. With Voc 4.0 V into a 2.75 V battery (dr5_window, tt) the empty
   capacitors of cells 1 to 3 pumped charge out of vin before S_in had closed, so vin fell to
   -0.72 V and stayed there for microseconds, which forward biases the n+ drain of the vin
   discharge device into the substrate, and S_ser of cell 3 reached 1.01 V as vout2 rose from
   empty. The park shifter on vh raised the battery current with vdd absent at ff_hot from 0.73 to
   0.95 uA, and the added devices raised the cell's pin charge from 1.39 to 1.75 pC at tt. A soft start
   must keep vin supplied whenever vsa lies above vout, for example by a weak path from vsa that
   closes with S_in's enable, and only slow the switch where vsa lies within a threshold of vout.

Top plates above vout in serial mode at a low battery
   At Voc 1.3 V into 2.75 V the four cells in series have far more gain than the battery needs,
   so each steps up by only about 0.4 V while vsa is about 1.1 V. The PMOS of the pair has the
   lower top plate, at vin, on its gate, so it turns off once the higher plate lies less than its
   threshold minus that step above vout, and the plate stays there for the whole phase. The pump
   alone, forced to serial mode (16 to 20 us), read 0.44 and 0.68 V at tt and ss_cold on the
   schematic, against 0.4 V. Width moves the threshold only through the subthreshold slope:

   * PMOS pair 240 um instead of 120 um: 0.38 and 0.63 V.
   * PMOS pair 480 um: 0.32 and 0.57 V, with the battery current down from 40 to 38 uA at tt.
   * Both pairs doubled (NMOS 80 um, PMOS 240 um): 0.43 and 0.66 V.

   None is kept. bench/r3_serial.sp runs the same case on the extracted cell at every corner
   (row r3_serial_top_plate, pending). Closing it needs a gate drive for the PMOS that does not
   depend on the step, such as gates driven from a level-shifted clock below vin.

Vin above the parked top plates
   After release in the first window (r2_window, Voc 4.0 V into 2.75 V) leakage from the off
   switches lifts vin to 0.37 V while the parked top plates stay at 0 V, so the NMOS pair's drains
   are forward biased against their p-well at tt (0.21 V at ff_hot). Two more 0.42/4 um NMOS now
   tie the top plates to vin while parked (gate on pa), inside the pair's deep n-well. On the
   extracted cell r2_junctions reads 0.00008, 0.020 and 0.0003 V at tt, ss_cold and ff_hot, and
   the switch wells stay below 0.0001 V (signoff sim). With the plates held at vin until the
   burst, the burst start is a little worse at tt: the switch wells 0.45 V against 0.39 V and the
   selector 0.75 V against 0.68 V in sr1_burst, and the pin charge of cell_pm 1.49 pC against
   1.39 pC. The lowest node after a brown-out (r4_brownout) rose from -0.20 to -0.16 V. The ties
   add 77 fF of wiring (4,299 fF in signoff's pex) and 176 um2.

Plates above vout after a loss of vdd
   When vdd is lost while pumping, the release latch parks the plates within 5 ns, but the
   0.42/4 um device that discharges vout until release pulls vout to ground faster than the 21 pF
   top plates fall to vin, so the PMOS drains of the pair are forward biased by 0.71 to 0.98 V
   over the corners (one cell pumping from a quarter of the array at Voc 3.94 V into 4.2 V, vdd
   lost for 10 us, schematic). With vout left without a discharge device, so that it follows the
   plates down through the PMOS pair, and a 40 um vbat side of the selector comparison, the same
   run read 0.12 to 0.15 V on the pairs and 0.16 to 0.21 V on vh, and the whole circuit (r4_whole,
   tt, extracted cell) 0.11 V on the PMOS drains. The NMOS drains still fell 0.67 V below vin when park pulled the
   high plate down alone, and vh sagged 0.90 V while vdd ramped back with the reset held. Not kept,
   with the comparison (pending r4_whole_junctions).

Charge stop read on a plate edge
   The charge-stop comparator was strobed on one rising clk edge in 16 while the pump ran, so its
   decision fell on a plate edge, and with the battery at 4.22 V the stop latched within 2 us of
   the burst start, at least 7 mV below its quiet threshold of 4.229 V (pump_pm's conditions,
   tt). Two fixes were built and simulated; the second is kept, now that the trim no longer
   decides on a tie:

   * The pump clock held low for the clk period that the strobe opens, with the cells released. A
     battery ramped by 0.4 mV a microsecond while pumping (1.28 mV between strobes) latched the
     stop at 4.2333 V at tt, against 4.230 V quiet. But over the held period the array charges its
     input capacitance alone, so vsa rises by about 0.4 V at ratio 0.75, and the first edge after
     it lifts a top plate further above vout: 0.26 V in pump_pm at tt against 0.11 V, and 0.405 V
     in pump_sm at ss_cold against 0.37 V, beyond the 0.4 V of r3_sm_top_plate (whole circuit,
     extracted cell).
   * The comparator strobed with the mode comparators at the end of each window, after 10 us with
     the pump stopped, with fullq loaded only from that strobe and the divider removed. With a
     window every 20 us and the battery ramped by 1 mV a window, the stop latched at 4.2295 V
     after a reading at 4.2285 V at tt (4.2298 V quiet), and at 4.2335 V after 4.2325 V at ss_cold
     (4.2351 V quiet), within 3 mV. pump_pm and pump_sm kept their figures (419.17 uA and codes
     15 at tt, r3_sm_top_plate 0.369 V at ss_cold), and the controller current in pump_gates fell
     from 18.54 to 16.59 uA. But the routed logic changed, and pump_gates at tt trimmed the
     comparators to 16, 16 and 16 against 15, 15 and 15 in pump_pm, so gates_code_difference
     failed (see "Trim decision at half a step").

   Fix, kept: the charge-stop comparator's clock is the window strobe once ready, as the mode
   comparators', and the stop latch reads cmp_ld one clk after that strobe, while the pump is
   still stopped (rtl/rcp_logic.sv); fullq and the four-bit divider are gone. The logic bench
   checks that every charge-stop strobe after ready comes with the mode strobe and with the pump
   parked, that a battery full while pumping leaves the pump running until the next window, and
   the planted fault tests/faults/stop_strobe_while_pumping.patch (clk on the mux in place of the
   strobe) fails it. d5_ramp raises the battery by 2 mV 3 us into each of seven pumping intervals
   of 6 us, between windows of 6 us, from 4.2135 V: the stop was set by the window that read
   4.2195 V at tt, after one at 4.2175 V, against 4.2195 V quiet (charge_stop), and by the one at
   4.2175 V at ss_cold, after 4.2155 V, against 4.2177 V quiet, with no stop set while the pump ran
   (signoff sim, extracted cell, trtol 1 and 5 ns). The stop now acts up to one window period
   late, 10 ms, in which the battery rises by microvolts at these currents. At the CI run's
   trtol 7 and 20 ns the stop read 4.2195 V at tt but 4.2175 V at ff_hot against 4.2212 V quiet
   (clean-clone CI run of a1e64fb), and with the live check 4.2255 V at tt (e6696e9): the latch
   decides a few millivolts from its trip less reliably at trtol 7, as the R7 bench found. With
   the live check at trtol 1 and 5 ns (signoff sim, the record) the stop read 4.2215 V after
   4.2195 V at tt, 4.2195 V after 4.2175 V at ss_cold and 4.2215 V after 4.2195 V at ff_hot,
   against 4.2195, 4.2177 and 4.2212 V quiet: within 2 mV at every corner. The CI deck keeps
   trtol 7 for its rows (no stop while pumping, the stop inside 4.15 to 4.25 V); its threshold
   moved by 6 mV between two CI runs of the same circuit (4.2255 and 4.2195 V at tt). Since the
   window that sets the stop is a discrete outcome and differed from the reference at tt and
   ff_hot, d5_ramp now keeps trtol 1 and 5 ns, at about four times the CPU time.

Measurement of small currents across a source resistor
   Cell input currents read from a few millivolts across 10 Ohm varied from 240 to 433 uA between
   runs, because the drop lay below the relative tolerance of the node voltages. The cell bench
   reports the battery current only, and the pump benches take the array current from a zero-volt
   source.

Comparator and trim
-------------------

Co-simulation runs once a process
   The Icarus engine behind d_cosim keeps global state, so a second transient after reset in the
   same ngspice process stops with "This VVP simulation has already run" and hangs. A conditional
   netlist does not help, because any .if makes ngspice evaluate every model at parse time and the
   kit's capacitor models then miss about 45 parameters. charge_stop and offset therefore run the
   trim and the bisection in one transient, with stop, alter and resume, and the charge-stop bench
   stops the clock while the divider settles after each step.

Trim DAC step
   The first DAC units did not scale with length (one 1/16 um unit gave 47 nA instead of 31 nA) and
   hardly scaled with width below 1 um, so the steps came out at 9.2 mV and then 5.2 mV. Each unit is
   now two 1/16 um devices in series, with fingers for the binary weights.

Redirection in control scripts
   In ngspice control scripts a ">" in a let line is taken as output redirection, which silently
   wrote files named after the threshold and broke the bisection. The scripts use gt, ge and lt.

Trim takes 13 cycles
   The two-stage release synchroniser and the start cycle add three clk cycles to the five steps of
   two cycles, so ready rises 13 cycles (2.6 us) after rst_n, and cal is high for the last ten.

Logic testbench
   Icarus 13 returns 1 from $isunknown for a concatenation or a function call, which made every model
   comparator decide at random. The testbench uses its own reduction-XOR check instead.

Timing report crash
   Each find_timing_paths call in OpenROAD frees the path ends of the one before, and reading a
   property of an old one crashed the tool. The report script reads each path's figures at once.

Comparator decisions that followed history
   The first rcp_cmp had a preamp gain of about 2.5 and a NOR set-reset latch that loaded the two
   StrongARM outputs unevenly, depending on the state it held. That imbalance outweighed the
   signal, so decisions followed the previous result. Inverters now isolate the StrongARM from a
   NAND set-reset latch, and a two-stage preamp gives a gain of about 15.

Comparator decisions that followed the time step
   ngspice took 0.3 to 1 ns steps across a regeneration of tens of picoseconds, and with 10 to 15 mV
   at the latch input it landed in the wrong state or stalled at the metastable point. Kickback
   from the input pair in triode also reversed the imbalance. With gain before the latch and a
   regular-threshold cross pair at l = 0.5 um, which integrates longer before it regenerates, the
   code 15 and 16 thresholds lie 3.75 mV apart at tt and the decision is monotonic at the benches'
   step settings, within 0.03 mV of a run with a 20 ps maximum step.

First-stage gain lost to the trim current
   The trim DAC adds about 0.8 of the pair current to the preamp loads, and the first-stage gain
   fell to 1.3 to 2. The cross-coupled load ratio was raised and the second stage added.

Slow latch at ss_cold
   A regular-threshold StrongARM input pair driven from about 0.6 V took 20 to 25 ns to decide at
   ss_cold. A low-threshold pair decides in at most 5.5 ns with 1 mV of overdrive.

Model length limit
   pfet_01v8 has no model bin above l = 20 um ("could not find a valid modelname" at l = 27 um), so
   the DAC units are two 20 um devices in series.

Trim still running when the codes were read
   At ss_cold rst_n is released at 5.2 us and ready rises at 7.7 us, so a bench that read the codes
   at 7 us caught the search midway. offset and charge_stop wait for ready in 0.5 us steps.

Sequencing logic
----------------

Kit flip-flops in the transistor benches
   rcp_decode and rcp_clkgen were kit cells in SPICE, 736 MOSFETs that saw every clk edge, and
   the kit netlist gives their inner nodes neither junction nor wire capacitance. Those nodes set
   many of the time points, and the trapezoidal rule rang on them at larger steps (the register
   flips below). Both blocks are now rtl/rcp_logic.sv, with the trim, co-simulated in every bench
   but one. Kit cells stand between the logic and the analog blocks (bench/logic_io.inc), and
   benches take those cells from their extracted layout. The sequence is the same cycle for cycle,
   with two changes that the netlists allowed: run now has an asynchronous reset instead of an
   unknown value until the first falling edge, and the divide-by-16 of the charge-stop strobe is a
   synchronous counter whose rising edges fall on the same clk edges as the ripple divider's.

Co-simulated outputs beyond 32 bits
   With all 37 outputs in one vector the co-simulation never finished. The Icarus interface of
   d_cosim handles at most 32 bits a port and its bit mask wraps on a wider one, so the wrapper
   has two output vectors (17 trim bits and 20 sequence bits), which d_cosim lays end to end.
   d_cosim adds its own delay of 1 ns to each output change, so an output follows its clk edge by
   about 2.7 ns through the bridges.

Time reversal in the co-simulation at ss_cold
   At ss_cold every whole-circuit run printed "time reversal ... in Icarus Shim VPI" near 0.75 us,
   where ngspice rejected a step of about 0.35 ns after the logic had advanced to its end; the
   figures were those of the other corners' runs, but signoff voids a run that prints an error.
   The interface reports a step back longer than one tick of the logic's time precision, which was
   1 ps. The co-simulated modules now use a precision of 1 ns, well inside the 200 ns clock period.

Stale charge-stop decision after the trim
   The charge-stop comparator holds its last calibration decision until its next strobe, up to 16
   clk later, and the stop latch reads it as soon as ready is high. In the logic bench stop was set
   right after ready in 31 of 66 trims. Nothing pumps before the first window and the window clears the stop, so the
   sequence is unaffected. A fullq that loads only on the window's strobe removes it, and was
   simulated with the window strobe of "Charge stop read on a plate edge"; it is not kept with it.

Kit cells inside the analog schematics
   rcp_por (one inv_2) and rcp_sh (two inv_1) contain kit inverters. signoff gives a kit cell that
   a [library] schematic instantiates the kit's own netlist, without junction areas or wire
   capacitance, even where a [[cell]] entry asks for its extracted layout; only a cell that the
   deck itself names gets the extracted netlist. In pump_gates the routed logic names inv_1, so
   there the extracted inv_1 is defined first and ngspice ignores rcp_sh's copy. The three
   inverters drive local nodes only (the reset output and the sample switch's gates).

Whole-circuit runs
------------------

Gate-level run at every corner
   A new row on pump_gates was written without the corner list of the other gates rows, so signoff
   started the 55-minute gate-level run at ss_cold and ff_hot too, which would have taken CI past
   its time limit. The row now lists tt alone, with the same reason as the others.

Logic outputs during the supply ramp
   In pump_pm at tt the kit buffers that carry decided and the mode registers rise to 0.35 and
   0.39 V while vdd ramps, before the logic's reset holds them. That stays below the inverters'
   threshold at 1.8 V, and the edge counts use a hysteresis that ignores it.

Mode registers that flipped at large time steps
   A whole-circuit run takes about 35 CPU-minutes at tt on a loaded machine (pump_pm, 46 us,
   57,000 time points and 229,000 Newton iterations at about 6 ms of device evaluation each),
   mostly because ngspice cuts trtol from 7 to 1 once the trim's XSPICE bridges are in the deck.
   With trtol at 7 the run took 15 CPU-minutes, but decided had 15 edges, and 14.7 mA flowed from the
   battery into the IP inside the window. The mode registers and decided were kit flip-flops that
   reloaded their own output through a multiplexer on every clock edge, and the coarse steps let a
   reload capture a wrong value. They are now clocked through kit clock gates that pass only the
   edges that load or clear them. At trtol 7 that run then had one edge of each and its averages
   within 0.5% of a run at trtol 1 (ibat 462.65 against 462.99 uA, ictl 12.59 against 12.52 uA).

Window synchroniser at large time steps
   At trtol 7 the first window at Voc 4.0 V into a 2.75 V battery latched no mode: the two
   flip-flops of the window synchroniser changed on the same clk edge, so the strobe was a glitch
   of a few millivolts. trtol is therefore left at the value ngspice sets, and the whole-circuit
   decks keep only KLU, which saves about a quarter.

Gear integration was slower
   Gear integration with trtol at 7 kept the old registers right, but needed 33,600 time points and
   took 21 CPU-minutes, against 25,000 points and 14 CPU-minutes for the trapezoidal rule. A 20 ns
   maximum step made it slower still, and device bypass moved the controller current by 3%.

Overflow messages in the initial solution
   At a battery of 2.75 V, and in one of nine pump runs at 4.2 V, the first Newton steps of the
   initial solution drove a res_xhigh_po body expression out of range ("out of range for ^" in
   div_battery and then div_array). ngspice recovered by gmin stepping and the run went on, but
   signoff voids any run that prints an error. The whole-circuit benches now give .nodeset values
   for every node of the three dividers, the bias resistor and the reset divider: the ratios of
   the battery and the reference, and 0 V on the dark array and the absent vdd. The operating
   points of the nine pump runs and of r2_window at tt, ss_cold and ff_hot are then free of errors.

Window current at ss_cold
   The current from the battery into the IP in the window, as a raw peak, read 70 uA at ss_cold
   from a pulse of a few nanoseconds at the window's start, 0.2 pC in all, so the rows take the
   largest 50 ns average instead. That average still gave 42 and 46 uA at ss_cold in the
   serial-parallel and serial runs. A run that saved every node (serial-parallel conditions,
   ss_cold, extracted cell) showed the source: the power-on reset released at 5.55 us, after the
   window had opened at 5.5 us. The four release latches then flipped, hold fell from 4.2 V against
   the cross-coupled PMOS, vh of each cell sagged from 4.2 to 3.8 V, and the selectors recharged it
   from the battery within about 30 ns, about 3 pC in all. The release delay of rcp_por was a
   12 by 12 um MIM capacitor charged by one bias unit, which at ss and -40 C took 3.2 us after the
   supply ramp (startup bench) and longer in the whole circuit. With 8 by 8 um the reset releases
   0.5, 1.7 and 0.1 us after the ramp at tt, ss_cold and ff_hot (startup: trst 2.49, 3.73 and
   2.10 us from a ramp that ends at 2 us), the trim ends before the window, and the window current
   is 0.002, 0.014 and 0.014 uA at ss_cold in the three pump runs. charge_stop and the offset
   samples gave the same codes and thresholds as with the larger capacitor.

Pin charge on the extracted cell
   The cell bench read the charge returned through the PMOS pair from the pair's device currents,
   which an extracted netlist does not keep under their names. It now integrates the current that
   flows back out of the battery pin, which also counts the charge that the drawn cell's parasitic
   capacitance returns: 0.66 pC a period on the schematic and 1.4 to 1.6 pC on the extracted cell at
   tt, against 0.31 pC through the pair alone before.

Flying capacitor units
   With 28.7 um MIM units the extracted cell gave 72.3 uA at ff_hot against the 75 uA of
   cell_current, and 76.9 uA on the schematic without wire loads. Units of 30 um, the generator's
   limit, give 80.96 uA at ff_hot on the extracted cell.

Where the time of a whole-circuit run goes
   pump_pm at tt with the default tolerances (trtol 1 under XSPICE, KLU, 5 ns maximum step) took
   56,400 time points, 13,200 of them rejected, and 265,000 Newton iterations. Three quarters of
   the CPU time is device evaluation of the 1,135 MOSFETs. Each clock edge costs about 85 time
   points, so a pumping period takes 224 and an idle one in the window 112. With the trim's
   bridges and co-simulation replaced by fixed codes the iteration count was the same (103,400
   against 103,200 at chgtol 1e-12), so the XSPICE devices cost time only through trtol.

Tolerances that changed a decision
   A larger charge floor of the truncation-error test (chgtol, default 1e-14) removes most of the
   points at each edge, which the femtofarad nodes inside the kit cells and the extracted cell set.
   At chgtol 1e-11 pump_pm needed 14,600 points and 81,700 iterations instead of 265,000, with vsa
   within 0.01%. The same setting in the serial run needed 157,000 iterations, 14 per point while
   pumping, and mode[1] rose at the strobe's own clock edge and fell one clock later. At chgtol
   1e-12 with fixed trim codes, and at chgtol 1e-11 with abstol 1e-10, a mode register changed state
   at 2.5 us with its clock held low. The trapezoidal rule rang from step to step on the inner nodes
   of the kit flip-flop, which carry no junction or wire capacitance in the kit netlist, and one node
   of the slave latch reached 8.6 V. A damped rule (xmu 0.4) removed that flip in all three runs,
   but cost a quarter more iterations, and in the serial and serial-parallel runs the pump then
   delivered no current after the decision (vsa stayed at 1.59 V in the serial run) although ready
   and decided were high and full low. That cause was not traced. A maximum step of 10 or 20 ns saved points but added iterations, and
   trtol 7 moved the battery current at Voc 4.0 V into 2.75 V by 1.7%. In charge_stop, chgtol 1e-11
   moved the trim code by one step (4.2294 V against 4.2202 V) for a 13% saving. Every setting
   that halved the CPU time loaded a register wrongly, moved a figure by more than 1% or stopped
   the pump in at least one of these runs, so the benches keep the default tolerances.

Margin of the charge stop in the pump benches
   The pump benches charge a 4.2 V battery while the charge stop sits at 4.229 V at tt, about 1.5
   trim steps of the stop comparator above it, and the lowest of the 20 mismatch samples stops at
   4.204 V. A trim that lands one or two codes lower still meets charge_stop (4.15 to 4.25 V) but
   stops the pump at 4.2 V, so the battery-current rows of those benches depend on the trim's last
   decision.

Charge-stop trim over temperature
   bench/r7_trim_temp.py trims the charge-stop comparator with the co-simulated logic at one end of
   -40 to 85 C and bisects the threshold at the other with the code held, in two ngspice runs, since
   a temperature change inside one run with the co-simulation either did not apply or left the
   logic without ports. Over the three corners the threshold lies between 4.2085 and 4.2333 V, and
   over 20 mismatch samples a set at each corner between 4.1921 and 4.2447 V (signoff sim, not in
   CI), so one start-up trim holds. The step of the trim grows with absolute temperature (13.3 mV
   at -40 C and 20.9 mV at 85 C at ff), so a code that cancels an offset at one end is off by a
   share of it at the other. Without an XSPICE device ngspice keeps trtol 7, and the comparator's
   latch then gave stale decisions a few millivolts from the trip, so the measuring run sets
   trtol 1, as the co-simulated benches get. The divider taps start low after the supply comes up,
   because the comparator inputs pull them down while vdd is absent, and need 20 to 50 us to
   recover; the bench waits for them.

Trim decision at half a step
   The five trim bits steer 31 DAC units between dp and dn, so a comparator without offset balanced
   half-way between codes 15 and 16, and the half-step unit under cal put the first decision of
   the search, at code 16, on that balance. In pump_pm at tt the first stage read 0.05 to 0.10 mV
   across dp and dn at that decision for each comparator (0.01 of a step; 12.2 mV a step), against
   0.8 V before cal, so the preamp had settled and the decision was a tie: pump_gates gave 15, 15
   and 15 in one run and 15, 16 and 15 in another on the same routed netlist, whose extracted
   parasitics Magic had written in another order, a strobe moved to the window end gave 16 for all
   three, and trtol 7 or a larger charge tolerance moved the ld code and so the charge stop between
   4.2202 and 4.2294 V. Two more settling cycles before the first decision (800 ns in place of
   200 ns) did not help, since nothing was left to settle. The figures of 1.71 and -2.04 mV given
   before for codes 15 and 16 were the residuals in operation, not the margin of the decision.
   Fix: one fixed DAC unit on dp (xmuz, xmvz in design/rcp_cmp.spice) puts the balance at code 16,
   so the search decides at codes 16 and 17 with half a step on either side. In the whole circuit
   through its trim (pump_pm's deck to 5.5 us, tt) dp - dn read 4.3 to 8.1 mV at code 16 and -5.7
   to -7.5 mV at code 17, and the codes came out 16, 16 and 16. The charge stop moved from
   4.2298 to 4.2195 V at tt (charge_stop, schematic, no mismatch), the 4.22 V that div_ref was
   sized for with the code forced to its ideal value. The range the codes cover is now -58.1 to
   61.9 mV in place of -58.1 to 58.1 mV around zero, and each comparator draws one unit more
   (about 15 nA).

Strobe against its own clock edge
   The mode registers load through a kit clock gate whose enable is the strobe, and the strobe
   rises a clock-to-output delay after the clk edge that the gate must not pass. Only that delay
   and an and2b separate them, so a coarse step around the edge let the gate pass it in the
   serial run above. The enables of both clock gates, and of the pump clock's gate, are now taken
   by kit flip-flops on the falling clk edge (dfrtn), so each changes half a period from any rising
   edge. The register loads and the pump enable fall on the same edges as before.

The charge-stop comparator set the time step
   The charge-stop comparator was strobed on every rising clk edge, and its latch regenerates over
   several steps by design. In pump_pm at tt, with the comparator's clock stopped once the trim was
   ready, the pumping from 16.5 to 25 us took 3,486 time points against 8,917 (42 against 105 a
   period), and the idle window 4,188 against 5,637. The comparator now runs on every edge only
   during the trim, whose search reads it on each step, and then on one rising edge in 16 (3.2 us)
   from a ripple divider of four kit flip-flops. The battery moves by microvolts in that time, and
   each regeneration also draws supply charge and kicks the divider taps. The saving seen with the
   comparator's clock stopped outright did not carry over: with the divided strobe and the default
   tolerances the pump runs took 42 to 46 CPU-minutes each in CI, as before. The divider's first
   flip-flop still switches on every edge; where the points go now is not traced.

Tolerances with the trim co-simulated
   With the trim's search in the run, chgtol 1e-11 and 1e-12 moved the charge-stop code of pump_pm
   at tt from 15 to 16, a stop at about 4.220 V instead of 4.229 V. Against the 4.2 V battery the
   comparator then read full at times while pumping: the battery current fell to 81.6 uA at
   1e-11 (the pump parked from 21.5 us on) and to 408.3 uA at 1e-12, against 418.1 uA. chgtol
   1e-13 kept code 15 and gave 417.66 uA with 22,500 time points (the same run at the default
   1e-14, to 25 us only, took 18,900 points, on the way to about 40,000). With 1e-13 and the
   charge-stop strobe on one edge in 16, the nine pump runs and r2_window kept their figures within
   0.8% in a CI run, but the whole circuit at Voc 4.0 V into 4.2 V at ss_cold (``make crossings``)
   loaded mode[1] at 7.104 us, inside the trim, with its clock gate's output at 0 V throughout and
   its D input low. The trapezoidal rule rang from step to step on the buffered clock (1.701 and
   1.719 V on alternate steps) and on the flip-flop's inner nodes, and the slave latch flipped.
   The same run at the default chgtol has a smooth clock edge and no flip, so the whole-circuit
   decks keep the default.

Where the time of a whole-circuit run goes, logic co-simulated
   pump_pm at tt with the logic co-simulated, the merged cell, trtol 7 and the 5 ns maximum step,
   in segments of one run (ngspice's counts, on a machine shared by seven other runs):

   ============  ===========  ===========  =======
   interval, us  time points  iterations   CPU (s)
   ============  ===========  ===========  =======
   0 to 2        798          3,728        32
   2 to 5.5      1,421        5,972        51
   5.5 to 10     1,393        5,271        43
   10 to 15.5    1,683        6,270        55
   15.5 to 17    821          3,320        28
   17 to 20      2,033        7,951        67
   20 to 26      4,066        15,901       145
   ============  ===========  ===========  =======

   A pumping period takes 135 points and an idle one in the window 61, of which the 5 ns maximum
   step alone sets 40. The four-cell pump of the model bench, forced to parallel mode (no XSPICE
   device, so trtol 7), took 2,966 points to 6.6 us with a 5 ns maximum step, 2,064 with 20 ns and
   1,997 with 50 ns, with the battery current 417.37, 417.41 and 417.38 uA. The whole-circuit decks
   therefore allow 20 ns, under the convergence record below.

Tolerances with the logic co-simulated
   With the kit flip-flops out of the co-simulated benches, trtol 7 (``set xtrtol=7``) and a
   20 ns maximum step were run against the tolerances that ngspice sets (trtol 1 under XSPICE, a
   5 ns maximum step), on the merged cell (``make convergence``, cut short after the first runs).
   Every figure that the rows judge stayed within 0.4% and every mode, decided and mode-register
   count agreed, but in pump_pm at ss_cold the hi and lo trim codes came out 16 instead of 15, and
   the largest top-plate excursion moved by 4 to 15%:

   ==========  =======  ==================  ==================  ======================================
   bench       corner   ngspice s, default  ngspice s, trial    disagreeing
   ==========  =======  ==================  ==================  ======================================
   pump_pm     tt       1,824               854                 top plate 0.1127 against 0.1174 V
   pump_pm     ss_cold  1,870               845                 code_hi and code_lo 15 against 16,
                                                                top plate 0.1031 against 0.1118 V
   pump_spm    tt       1,901               815                 top plate 0.0849 against 0.0980 V
   ==========  =======  ==================  ==================  ======================================

   The trim alone at ss_cold (to 8 us) gave codes 15, 15, 15 at the default, 15, 15, 15 with only
   the 20 ns step, 15, 16, 16 with only trtol 7, and 16, 16, 15 with both. At a corner run the
   comparators carry no mismatch, so the last search step compares an input within a fraction of
   a millivolt of zero, and trtol decides it. The decks therefore keep the tolerances that ngspice
   sets. The 20 ns step alone cost the same 354 s in the trim and was not recorded further.

   With the trim DAC balanced on code 16 ("Trim decision at half a step") no search decision lies
   near zero, and the decks now run at trtol 7 with a 20 ns maximum step. Against the clean-clone
   CI run of the same circuit at trtol 1 and 5 ns, every corner of pump_pm, pump_spm and pump_sm
   kept its mode, decided, mode-register and early edges and its codes 16, 16 and 16, and took
   304 to 397 s against 1,311 to 1,545 s. The battery currents moved by at most 1.24% (pump_sm at
   tt, 38.68 against 39.16 uA, against the 30 uA row; 0.65% in pump_spm at ff_hot), and the
   largest top-plate excursion read 4 to 14 mV higher (pump_spm at tt, 0.099 against 0.085 V;
   pump_sm at ss_cold 0.374 against 0.369 V against the 0.4 V row). r2_window kept its junction
   figures within 2 mV (0.0215 against 0.0202 V on the PMOS pairs at ss_cold) in 90 to 111 s.
   The record's comparison of continuous figures within 0.5% therefore still lists them.

Light drop while pumping
   With the light stepped from Isc 1 mA to 50 uA at 30 us while pumping at ratio 0.75 (tt,
   extracted cell), the doublers ran backwards and the battery lost 96.6 uA until the next window.
   The plan's live check compared vk with a battery tap for each gain, but the tap for G = 5 would
   sit at 0.032 of vbat, below the input range of the PMOS-input comparators. The taps are
   therefore on the array side: div_array gives a2, a3 and a5 at 0.088 G / 1.04 of vsa, each of
   which meets t44 = 0.088 vbsns where G vsa = 1.04 vbat, at 0.24 to 0.37 V over the battery
   range, inside the input range. While the pump runs, rcp_ctrl puts the tap of the latched mode
   on the low comparator's input in place of the held k.Voc, and rcp_logic strobes it on one
   rising clk edge in 16; a low reading stops the pump by the stop's path (C2) until the next
   window. The low comparator keeps its trim, since its other input is t44 in both uses and the
   live tap crosses it at the same common mode.

   Guard band: 4% above G vsa = vbat, where the cells start to run backwards. In pump_pm, the
   case with the least room, vsa averaged 2.29 V at ss_cold into 4.2 V (G vsa = 1.09 vbat). Error
   budget at the comparator's input (0.37 V at 4.2 V): the trimmed residual, at most 2.5 mV over
   20 mismatch samples (offset, tt), 0.7%; the ratio of two xhigh_po strings, about 0.5%; the
   ripple of vsa at the strobe, averaged by the preamp's 70 ns stages. The pump rows kept their
   figures at ss_cold (pump_pm 422.4 uA, pump_spm 133.07 uA, pump_sm 38.79 uA, one decided edge
   each). In r6_light_drop (signoff sim, extracted cell) the pump stopped 2.30 us after the drop
   at every corner, and the battery current averaged over the stopped interval to 100 us was
   -0.42, -0.39 and -0.48 uA at tt, ss_cold and ff_hot, -0.23, -0.18 and -0.31 uA over its last
   10 us. A first form of the bench ran to 46 us, where the turn-off of the switches, in the
   first microsecond after decided falls, weighed on a 14 us average (-1.14 to -1.24 uA); the
   stopped interval lasts to the next window, up to 10 ms, so the bench now runs to 100 us.

Burst start seen at the battery pin
   In pump_pm at tt (clean-clone CI run of 76c0e5e, extracted cell) ready rose at 4.30 us, both
   mode registers at 15.90 us and decided at 16.10 us, one edge each; in the window the battery
   pin carried -0.007 uA on average. From the window's end to 16.2 us it carried -598 uA on
   average and -16.4 mA at its peak as decided closed the switches and the battery charged the
   parked cells, about 0.39 nC a window, or 0.04 uA over a 10 ms period; the top plates rose
   1.06 V above vout at 16.21 us against 0.115 V when steady. This is the burst start of
   sr1_burst (pending), which no pump row reads. vsa fell from 3.94 V in the window to 2.27 V at
   its lowest while pumping, so G vsa stayed 8% above vbat against the live check's 4%.

Planted faults after a logic change
   In the CI run of e6696e9 two planted faults did not count: stop_strobe_while_pumping no longer
   applied, since the live check had changed the line beside the one it edits, and under
   light_check_reads_hi the logic bench hung waiting for a live-check strobe that the stopped pump
   never gave, so it ended on its time-out, a crash rather than a failed check. The patch is
   written again against the current RTL, and the light-drop case waits at most 32 clk for each
   strobe and fails a check without it; under the fault the bench now ends with 8 failed checks.

Charge stop that stopped and restarted
   full parked the clock on the clk edge after it rose and released it on the edge after it fell,
   with the mode switches left on. Near the threshold the comparator decides either way, so the
   pump stopped and restarted every few clocks, and each restart was a burst start; while parked,
   the parallel-mode switches passed about 28 uA from vbat into vsa through the parked plates. The
   stop is now a latch that only the next window clears, and it turns the switches off by the same
   path as the window, one clk after the clock parks; the parked plates with the switches on now
   last that one clk only. With the battery above the stop the battery loses 0.20 to 0.25 uA
   (``make charge-stop-runs``, tt).

Model bench
-----------

Pump started on a rising array
   With the clock started at 1 us, while vsa was still rising from the dark, the four-cell pump
   held vsa at 1.28 V and delivered about 1 uA, and the array's 1 mA went into the input
   capacitance and the cells. In the whole circuit the pump starts only after a window, with vsa at
   Voc. The model bench now starts the clock at 3 us, once the array has settled, and averages from
   4.6 to 6.6 us.

Planted capacitor fault outside the fit
   With the flying-capacitor units planted at 15 um the cell's output current at the seven fit
   points was no longer linear in the overdrive, so the fit stopped with an error at tt and ff_hot
   and the fault gave no figure. Units of 20 um give 8.58, 7.86 and 9.28 kOhm at tt, ss_cold and
   ff_hot against the 7.5 kOhm of cell_resistance (signoff sim on the patched copy).

Serial ceiling from a hand estimate
   The model capped a chain of cells at C_FLY·(vsa - |Vtp|)·0.55, a fraction estimated by hand. The
   four extracted cells forced to serial mode with vsa held (tt) show a ceiling that is a straight
   line in vsa above a knee near 1.0 V, some 15% steeper than C_FLY per volt, and about 20% higher
   into 2.75 V than into 4.2 V at the same vsa; serial-parallel mode into 2.75 V lies on the same
   line at the same cell step vout - vin. The input loss of the serial modes does not follow the
   parallel-mode fit (about 50 uA at vsa 1.1 V whatever the battery, against the 36 to 68 uA that
   the parallel-mode C_TOP gives), and a cell inside a serial-parallel chain loses 57 mV, not
   110 mV. The model bench now fits the ceiling (share, knee, and the knee's rise per volt of cell
   step), the chain's resistance and drop and each mode's loss from four forced runs at the corner;
   the model is within 2.4% of the forced pump at the conditions of pump_spm and pump_sm at every
   corner, and within 1.8% of the whole circuit at Voc 1.3 V at tt (doc/design_review.rst, D6).
   Stepping vsa upward left the chain's inner nodes 5 to 25% short of their levels after 3 us,
   stepping it downward within 0.5% after 2 us, so the runs step down. At ss_cold the array holds
   vsa at Voc 1.3 V inside the ceiling's soft knee, below the fitted points, where the straight
   line gives 16 to 29% too much current; those points are not fitted.

Forced parallel mode below the battery
   Forced to parallel mode with 2·vsa below the battery (the ratio plot's fixed-mode curves), the
   model took the top-plate loss across vbat - vsa at every edge, more than the array gave, and
   vsa ran below ground. A top plate rises by vsa at most, and the loss now takes that.

Drawn cell
----------

Guard rings in the wrong units
   The kit generator keeps a ring's position in the units set when the device is made. Scaling
   those values as microns put the ring taps on the device centres, and LVS found vdd shorted to
   vss and vbat to vout. The script now reads the position in microns without scaling.

Generators under micron units
   The generators stopped with "Mcon width must be at least 0.17um" while the script worked in
   microns, because they compute in internal units. Every device cell is now made before the units
   are switched.

Top-plate buses over the other capacitor
   The first extracted cell gave 65.9 uA at tt. Metal-5 buses crossed the plates of the other
   capacitor (337 fF from t1 to t2) and ran long enough for their fringe to substrate to dominate.
   The top plates now join through short bridges at the corners where units of the same net meet:
   43 fF from t1 to t2 and 40 fF from each top plate to substrate.

Bottom-plate buses stacked in one gap
   b1 and b2 ran side by side in every column gap, 165 fF apart, which cost 2.2 uA at ff_hot. Each
   gap now carries one net, alternating (44 fF).

Bottom-plate buses along their own units
   With one bus in the middle of every column gap, each bus ran 1.5 um from the units of the other
   net for most of its length (b1 to b2 45.6 fF). A bus now lies against the units of its own net,
   on the right in even rows and on the left in odd ones, and crosses its gap in each row gap, so
   it keeps 3 um from the other plate (31.6 fF). vout no longer has a spine. One metal-3 riser
   joins the PMOS pair's track to that of the output switch, whose vout track now lies next to the
   devices, and the port is labelled on the pair's track (vout 186 fF before, 149 fF now).

Antiphase drive nets side by side
   y1 and y2, z1 and z2, la and lab ran on neighbouring tracks with about 30 fF between each pair,
   worth about 2 uA at ff_hot. They are separated, and the NMOS and PMOS drive rows are neighbours
   (1 to 3 fF).

Pin charge of the drawn cell
   cell_pm at tt read 1.43 pC on the merged extraction against 0.66 pC on the schematic. Between
   the plate edges the battery-pin current alternates in sign from one time step to the next by
   about 15 uA, the point-to-point ringing of the trapezoidal rule, and the bench integrates only
   its positive half. With Gear integration the same decks read 0.96 pC extracted and 0.51 pC on
   the schematic, so the ringing is about 0.47 and 0.15 pC of the two figures. Any capacitor of the
   cell can move that part: removing all capacitance on t1, t2, b1, b2 and vout left the figure at
   1.44 pC.

   The charge that does return flows while the plates cross, about 1 ns at tt on the extracted cell
   against 0.4 ns on the schematic, as vout dips by about 30 mV. Whatever slows the crossing adds
   to it, and capacitance between nets that swing in antiphase costs most. Under Gear, removing t1
   to t2 (43 fF) saved 0.05 pC, b1 to b2 (46 fF) 0.04 pC, and the 470 fF from both bottom plates to
   substrate 0.08 pC. With nothing on the five nets but what the MIM units carry themselves the
   figure is 0.80 pC, and without the units' own parasitics too it is 0.64 pC. The wiring of the
   plates and vout is therefore worth about 0.16 pC and the units as much, and the remaining 0.12
   pC to the schematic lies mostly in the capacitance of the other nets, since without any
   extracted capacitor the figure is 0.55 pC. A single 30 um unit extracts 18.2 fF from its bottom
   plate to substrate and 79 fF from its top plate to its bottom plate outside the MIM device. None
   of the track orders tried in the pair row lowered t1 to t2 by more than 1 fF, and 5 um gaps in
   the array lowered it by 0.6 fF. With the buses above, the Gear figure is 0.94 pC and cell_pm
   reads 1.39 pC.

DRC of the first layout
   Metal-5 spacing of 1.5 um against 1.6 um, metal 5 enclosing via4 by less than 0.31 um at the bus
   ends, licon.7 on the deep n-well ring tap, and MIM contact-width errors from a via4 on a top plate
   over its contact array. The vias now sit on metal-4 tabs beside the plates.

Fingers extracted one by one
   Magic writes every finger of a multi-finger device as its own MOSFET, so signoff's extraction
   of rcp_cell holds 242 MOSFETs where the schematic has 95, and the four-cell runs spent most of
   their time in them. ``make layout`` now also writes build/layout/rcp_cell_merged.spice, which
   signoff simulates through the cell's ``extracted`` key. layout/rcp_cell_extract.tcl extracts a
   second drawing of the cell that carries a label on every track (RCP_DEBUG), with capacitance
   only and no capacitor threshold, so that every inner net has its schematic name. Its devices
   and capacitors equal those of signoff's extraction, apart from 53 capacitors of zero value.
   layout/merge_parallel.py then writes the fingers of one width that share gate, body and both
   diffusions, in either order, as one device of the finger's width with m and mult set to the
   number of fingers. The areas and perimeters of each side are summed and divided among the
   fingers. The cell keeps 95 MOSFETs (380 in four cells against 968), its 24 MIM units and 574
   capacitors (4,248 fF), and LVS matches it to the schematic.

   Two other forms were tried. Magic's own ``ext2spice merge`` multiplies the first finger's areas
   and perimeters by M, which put 11.6 um2 on the drain of xmn2 (t2) against 7.25 um2. Summed
   widths with nf gave the DC currents of the fingers but not their switching. In a bench of its
   own the 30-finger output switch turned off with a 5% lower peak current, and cell_pm at tt read
   96.67 uA and 1.04 pC. The form with m follows the fingers, as the table shows.

   The four-cell pump in parallel mode is the pump of the model bench (Voc 3.94 V, Isc 1 mA), and
   the serial run is bench/records/pump_serial.sp, where vsa settles at 1.27 V. CPU is that of the
   ngspice run, on one thread while other runs shared the machine, and varies by about a quarter
   between repeats (38.9 and 50.1 s for the merged cell at tt).

   =====================  ========  ===========  ==========  ==========  ===========  =======
   run                    netlist   ibat (uA)    qback (pC)  over (V)    under (V)    CPU (s)
   =====================  ========  ===========  ==========  ==========  ===========  =======
   cell_pm, tt            fingers   96.85        1.433       0.1116      0.0899       107
   cell_pm, tt            merged    96.85        1.429       0.1116      0.0899       50
   cell_pm, ss_cold       fingers   113.42       0.885       0.1158      0.0902       91
   cell_pm, ss_cold       merged    113.42       0.883       0.1158      0.0902       52
   cell_pm, ff_hot        fingers   80.96        1.552       0.1055      0.0884       92
   cell_pm, ff_hot        merged    80.96        1.548       0.1055      0.0884       52
   parallel pump, tt      fingers   417.31                                            69
   parallel pump, tt      merged    417.37                                            31
   serial pump, ss_cold   fingers   38.687                                            304
   serial pump, ss_cold   merged    38.689                                            137
   =====================  ========  ===========  ==========  ==========  ===========  =======
