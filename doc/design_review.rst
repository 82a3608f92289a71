Design review
=============

The architecture was reviewed before design work against the requirements and the plan, by working
concrete cases through it at the worst corner. A second review added cases SR1 and SR2. Each finding
below gives the failing case, its severity, the fix as built and the test or run that covers it.
Figures are from schematic simulations at tt unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix as built
     - test or run
   * - DR1
     - fatal
     - Battery at 4.2 V with vdd absent or ramping. The switch level shifters on vh have no defined
       state, and S_out0, S_ser1 and S_in1 on together drain the battery into the array.
     - Every switch gate in rcp_cell is pulled to vh from the vh side by a latch that only a
       level-shifted rst_n can release. A long PMOS stack with its gates on vdd holds the latch
       while vdd is absent.
     - bench/dr1_novdd.sp (vdd at 0 for 20 us, array at Voc 3.94 V), on the extracted cell: the
       largest battery current is 0.04 uA at tt, 0.01 uA at ss_cold and 0.34 uA at ff_hot (row
       dr1_battery_leak, limit 1 uA).
   * - DR2
     - fatal
     - A non-overlap gap at the bottom plates turns the PMOS pair on from vout into the idle plate
       and wastes charge every half period.
     - Both plates of a cell are driven from one phase through a cross-coupled inverter pair, with
       no dead time inside the cell.
     - bench/cell_pm.sp prints the charge drawn back from the battery pin per period, which an
       extracted netlist allows: 1.39, 0.93 and 1.53 pC at tt, ss_cold and ff_hot on the drawn cell,
       about 7% of the 20 pC moved per period, against the 10 to 20 pC that a 5 ns gap would return
       (row dr2_pin_charge, limit 1 pC, pending). The same figure is 0.66 pC on the schematic.
   * - DR3
     - serious
     - At vsa 1.3 to 1.5 V, ss, -40 C the clock level shifter and drivers on vsa have about 0.1 V of
       PMOS overdrive and the edges slow down.
     - Clock level shifter on max(vsa, vdd), tapered chain on vsa sized for 1.5 V at ss_cold.
     - sm_current: 39.9 uA at ss_cold (41.1 uA at tt). The crossing at Voc 1.3 V, ss, -40 C is not
       run yet (pending).
   * - DR4
     - serious
     - A mode change between windows with the old enables back before the strobe, and a window that
       ends during trim.
     - rcp_decode clears decided at the first clk after smp rises, loads the mode registers one clk
       after the strobe and sets decided one clk later, so that the enables only ever turn on from
       all-off. The strobe is gated by ready, and the mode comparators run on clk only while the
       trim is active.
     - ``make records`` at tt on the extracted cell, with trtol set to 7 in the decks for that run.
       dr4_sp: serial mode in the first window (23.2 uA), parallel mode in the second (417.6 uA).
       dr4_ps: parallel, then serial (44.4 uA). decided has three edges and the mode registers one
       or two each, as the mode table requires. From the start of the second window to 80 ns after
       decided, before park is released, the largest 50 ns average of the current from the IP into
       vsa is -0.3 uA for the serial-to-parallel change and 367 uA for the reverse one, charge stored
       in the cells that returns to vsa as S_in0 closes. The battery pin gives 1.9 and 4.2 mA over
       50 ns as the new S_out switches charge the cells' vout nodes, and nothing of it reaches vsa.
       dr4_trim: a window that ends inside the trim and one that spans the rise of ready (4.70 us)
       latch nothing before ready; decided rises once, after the second window, in parallel mode.
   * - DR5
     - serious
     - A window at Voc 4.0 V after parallel pumping lets vsa rise past the floating vin and forward
       biases the wells of S_in and S_out.
     - Bulk selectors on S_in and S_ser, both plates parked low while the pump is stopped, deep
       n-well on vh.
     - dr5_window in ``make records`` (tt, schematic cell before the changes below, trtol 1): a
       window at Voc 4.0 V after parallel pumping into 2.75 V. From the start of the window to the
       decision the largest forward bias of a switch well or the deep n-well is 0.19 V (S_ser),
       within the 0.3 V limit. Two other junctions exceed it: the NMOS pair's drains reach 0.46 V
       when park pulls the high plate down alone and its top plate falls below vin before the pair
       conducts, and vh drops to 1.7 V as the switch gates are pulled up at the start of the window,
       which forward biases the rail selector's own sources by 1.03 V (pending, with the selector).
       Row r2_wells holds the switch wells and the deep n-well in the first window at every corner.
   * - DR6
     - serious
     - At Isc 0.1 mA the array capacitor does not regain Voc within the window, so the mode drifts
       to a higher gain.
     - Array capacitor of 470 pF in every bench. The error is towards a higher gain.
     - dr6_isc250 and dr6_isc100 in ``make records`` (tt, extracted cell, trtol 7). At Isc 0.25 mA
       both windows choose parallel mode (k·Voc sampled at 3.15 and 3.16 V) and the battery takes
       19 uA. At 0.1 mA the array, lit from dark at the start, reaches only 2.4 V by the end of the
       first window, which chooses serial-parallel mode, and the second window samples 2.7 V and
       keeps it, so the error is towards a higher gain, as planned. The battery then lost 6.8 uA
       while pumping, before the live check of the array voltage (R6) was built; not rerun since.
   * - DR7
     - serious
     - The whole-circuit runs and the charge-stop bisection exceed the CI time budget.
     - Divider strings of a few long segments. charge_stop and offset run the trim and the
       bisection in one transient with the codes held. The charge-stop comparator strobes on rising
       edges only.
     - CPU per bench in README.md, from the CI run: a whole-circuit run takes 38 to 46
       CPU-minutes with eight sharing the 8 cores (pump_pm 40 at tt and 39 at ss_cold), above the
       10 minutes of the plan, so the case stays open (pending, with R1 below).
   * - DR8
     - serious
     - A charge-stop centre at 4.225 V lets the top mismatch sample reach about 4.252 V.
     - Centred at 4.220 V with the trim code forced to its ideal value, battery string of 20,445 um2.
     - charge_stop: 4.229 V at tt, 4.235 V at ss_cold, 4.214 V at ff_hot. charge_stop_mismatch:
       4.204 to 4.235 V over 20 samples.
   * - DR9
     - minor
     - The controller current table left out the trim DACs and counted a 10 MHz strobe.
     - Strobe on rising edges only, table corrected.
     - controller_current: 12.5 uA at tt.
   * - DR10
     - minor
     - The serial row of the budget was no operating point.
     - The row is set by the per-cell ceiling.
     - sm_current. The model bench's vsa sweep waits for the model (pending).
   * - SR1
     - serious
     - At ratio 0.75 the top plates swing beyond vout and vin, where the drain junctions of the
       pairs are emitters of parasitic bipolars that the MOS models do not contain, so ibat_ua can
       read high.
     - The PMOS pair (120 um) is three times the NMOS pair (40 um), so that the top plate stays near vout during the transfer. The deep n-well is on vh, not on vin. Rows sr1_top_plate_over and sr1_top_plate_under hold both excursions below 0.4 V in steady pumping.
     - bench/cell_pm.sp prints the largest top-plate excursion above vout and below vin: 0.11 V
       above vout and 0.09 V below vin at tt in steady pumping on the extracted cell, at most 0.12 V
       over the corners. The first edges of a burst and the park in a window are cases J1 and J4
       below.
   * - SR2
     - serious
     - The pump rows are judged on the schematic cell, while the requirements hold them on the
       extracted layout.
     - rcp_cell is drawn by layout/rcp_cell.tcl and extracted with its capacitance. It has its
       layout key in signoff/isslightpump.toml, so that every bench that holds the cell simulates
       the extracted netlist, and its own configuration, signoff/rcp_cell.toml, with DRC, LVS and
       row cell_current.
     - cell_current on the extracted cell: 96.8, 113.4 and 81.0 uA at tt, ss_cold and ff_hot
       (limit 75 uA).


Review of the first circuit
---------------------------

The first circuit was reviewed again by reading its netlists and benches and by whole-circuit runs
at conditions that the specification's ranges allow. The findings on the doubler cell and the
benches are below, with the figures before and after the change. Figures are from tt on the
schematic unless the entry says otherwise; rows named in the last column run at tt, ss_cold and
ff_hot in ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix as built
     - test or run
   * - R1
     - fatal
     - A whole-circuit run took about 24 CPU-minutes at tt, because ngspice cuts trtol to 1 with
       XSPICE devices in the deck, and the signoff run took about an hour on 8 cores.
     - KLU in every whole-circuit deck. Three further settings were run and dropped (doc/notes.rst):
       gear integration at trtol 7 (21 CPU-minutes), device bypass (controller current moved by
       3%), and trtol 7 with the mode registers and decided behind clock gates (14.3 CPU-minutes,
       averages within 0.5%, but the window synchroniser lost its strobe at Voc 4.0 V into 2.75 V).
       The clock gates were kept, and their enables are now taken on the falling clk edge. The
       charge-stop comparator, strobed on every clk edge, set most of the time points: it then ran
       on every edge during the trim and on one in 16 after it, and now at the end of each window
       (D5). With the trim no longer deciding on a tie, the whole-circuit decks run at trtol 7 and a
       20 ns step, four times faster (doc/notes.rst). The whole-circuit decks keep the
       default chgtol: 1e-12 and 1e-11 moved the charge-stop trim code by one step, and 1e-13 let a
       mode register flip with its clock held low in a crossing run.
     - Not met (pending dr7_cpu_budget). CPU per bench and the CI wall time in README.md. In pump_pm
       at tt the pumping from 16.5 to 25 us took 3,486 time points with the comparator's clock
       stopped against 8,917 with it on every edge. With the strobe change and chgtol 1e-13 the nine pump runs took 18 to
       26 CPU-minutes each in the CI run of c9bfc4e (against 38 to 46 before), with their figures
       within 0.8% of those before, but 1e-13 let mode[1] flip with its clock held low in the whole
       circuit at Voc 4.0 V into 4.2 V at ss_cold, so the decks went back to the default. On the
       default, with the strobe change, the pump runs took 42 to 46 CPU-minutes each in the CI run of
       eb5f61e, as before: the gain seen with the comparator's clock stopped outright did not carry
       over to the divided strobe, whose first divider flip-flop still switches on every edge (not
       traced further). Their figures match the earlier CI run within 0.1% (pump_pm 418.10, 422.14
       and 413.85 uA against 418.1, 422.1 and 413.9 uA), with one edge of decided and of each mode
       register in every run. chgtol 1e-11 and 1e-12 gave 81.6 and 408.3 uA in pump_pm at tt, because
       the code moved and the stop read full against the 4.2 V battery; a damped trapezoidal rule
       stopped the serial runs from pumping.
   * - R2
     - fatal
     - At ff_hot with Voc 4.0 V, Isc 1 mA and the battery at 2.75 V the initial solution put
       div_array's inner nodes at -2,741 V and the run never pumped.
     - The array is lit from dark in 1 us in every whole-circuit bench, so the run starts from
       the operating point of an unlit array, and every res_xhigh_po node gets an initial guess.
       Every whole-circuit bench checks its initial solution and writes no waveforms when a node
       lies more than 0.5 V outside the rails.
     - bench/r2_window.sp (power-up, trim, one window at Voc 4.0 V and 2.75 V): parallel mode at tt,
       ss_cold and ff_hot (r2_mode), largest switch-well or deep n-well forward bias 0.0001, 0.03
       and 0.0001 V (r2_wells), initial solution inside the rails (r2_start). The NMOS pair's drains
       reach 0.38, 0.00 and 0.21 V at park in the same window.
   * - R3
     - minor
     - In serial and serial-parallel mode a top plate might rise far enough above vout to forward
       bias the PMOS pair's drain.
     - No change.
     - Rows r3_spm_top_plate and r3_sm_top_plate, the largest excursion over the four cells:
       0.08, 0.10 and 0.09 V in serial-parallel mode and 0.21 and 0.37 V in serial mode at tt and
       ss_cold (0.10 V at ff_hot), on the extracted cell. At Voc 1.3 V into a 2.75 V battery, where
       each cell steps up by more, the serial-mode excursion reaches 0.43 V at tt and 0.66 V at
       ss_cold (``make crossings``), beyond the 0.4 V that the rows hold at 4.2 V (pending).
   * - R4
     - serious
     - A loss of vdd in the middle of a phase left a bottom plate high; when vdd returned, park
       drove its top plate to -1.77 V and vin to -1.46 V (bench/r4_brownout.sp, one cell).
     - Park also comes from the release latch, so the plates are parked as soon as the latch
       holds, with or without vdd, and the discharge devices hold the top plates at vin.
     - Row r4_lowest_node: -0.24, -0.17 and -0.27 V at tt, ss_cold and ff_hot on the extracted
       cell.
   * - C5
     - serious
     - The hold pull-up stack drew 190 to 260 nA a cell from the battery whenever vdd was up.
     - Diode-connected upper device, and an NMOS that completes the latch once the stack has
       lifted hold.
     - 2 to 31 nA a cell once vdd is up (operating points at vh 4.2 V, tt, ss_cold, ff_hot).
       dr1_battery_leak: 0.04, 0.01 and 0.34 uA on the extracted cell.
   * - R8
     - minor
     - Voc 1.3 V, the low end of the range, at ss_cold.
     - No change.
     - ``make crossings`` (part crossings-whole, extracted cell): serial mode in every case, with
       37.9 uA at tt and 24.0 uA at ss_cold into 2.75 V (vsa 1.10 and 1.22 V), and 35.7 and
       22.4 uA into 4.2 V, as before the changes (39.8, 24.8 and 22.4 uA).
   * - R11
     - serious
     - The whole-circuit benches judged averages and the mode at one instant, so a run whose
       registers flipped inside the window still passed.
     - Each whole-circuit bench counts the edges of decided and of each mode register and takes
       the largest 50 ns average of the current from the battery into the IP in the window. The
       power-on reset's delay capacitor went from 12 by 12 to 8 by 8 um, so that the reset releases
       before the first window at ss_cold as well.
     - Rows r11_*: one edge of decided and of each mode register in every run, and no edge before
       the first window closes (r11_*_early). The current into the IP in the window was 9.7, 42.0
       and 46.0 uA at ss_cold in the parallel, serial-parallel and serial runs, where the reset
       released at 5.55 us inside the window and the cells' release latches drew about 3 pC from the
       battery (doc/notes.rst). With the smaller capacitor it is 0.002, 0.014 and 0.014 uA at
       ss_cold, and under 0.1 uA at tt and ff_hot (signoff sim of the three pump benches).
   * - R9
     - serious
     - With vbsns open the divider floats and the charge never stops.
     - rcp_sense, a 20 kOhm res_xhigh_po pull-up from vbat to vbsns inside rcp_top. It shifts the
       stop by the ratio of 20 kOhm to the 20.6 MOhm string.
     - Row r9_open_sense (charge_stop with vbsns open on the pull-up, schematic): 4.2351, 4.2362
       and 4.2152 V at tt, ss_cold and ff_hot (signoff sim), against 4.229, 4.235 and 4.214 V for
       charge_stop with the sense on the pin.

   * - R5
     - serious
     - The charge stop only parked the clock: the mode switches stayed on, and with the battery at
       the threshold the pump stopped and restarted every few clocks, each restart a burst start.
       With the battery above the stop the battery lost 1.6 uA at tt (vbat 4.30 V); in a pump_pm
       run whose stop sat at about 4.220 V against the 4.2 V battery (chgtol 1e-11), full rose 16
       times from 21.5 to 46 us and the pump stopped and restarted with it.
     - A stop latch in the sequencing logic (now rcp_logic). full is taken on the falling clk edge, and once ready it sets the
       latch; the latch parks the clock and clears decided one clk later, by the same path as the
       window, so every switch turns off, and only the next window clears it. The charge-stop
       comparator is strobed with the mode comparators at the end of each window after the trim (D5).
     - ``make charge-stop-runs`` (records, tt, extracted cell, default chgtol): with the battery at
       the threshold (4.229 V, Voc 3.94 V) the pump started at 16.1 us, stopped at 16.5 us and
       stayed stopped, 0.66 stops per 20 us, the battery then losing 0.20 uA; the burst start put a
       top plate 1.06 V above vout (sr1_burst_start, pending). With the battery at 4.30 V the pump
       never started and the battery lost 0.20 uA at Voc 3.94 V, 0.25 uA at Voc 2.94 V and 0.25 uA
       in the dark (at most 1 uA). charge_stop and r9_open_sense read the comparator ahead of the
       latch; the stop has no voltage hysteresis, its hysteresis is the window period.
   * - R6
     - serious
     - A light drop while pumping (ratio 0.75, Isc 1 mA to 50 uA at 30 us, tt, extracted cell)
       made the doublers run backwards, and the battery lost 96.6 uA until the next window.
     - A live check: while the pump runs the low comparator reads the array tap of the latched
       gain (div_array: 0.088 G / 1.04 of vsa) against t44, on one rising clk edge in 16, and a low
       reading stops the pump with its switches off until the next window (rcp_ctrl, rcp_logic).
       Guard band 4% above G vsa = vbat; the taps lie on the array side so that the comparator's
       inputs stay at 0.24 to 0.37 V (doc/notes.rst). The logic bench checks the strobe and the
       stop, and the planted fault light_check_reads_hi fails it.
     - r6_light_drop (rows r6_light_drop, r6_decided at every corner, signoff sim): stopped 2.30 us
       after the drop, battery current over the stopped interval to 100 us -0.42 uA at tt,
       -0.39 uA at ss_cold and -0.48 uA at ff_hot (at least -1 uA); pump rows unchanged at
       ss_cold.
   * - C1
     - fatal
     - A re-trim of the charge-stop comparator in every window, sharing cal with the mode
       comparators, would drive full high on every 0 bit of its search, set the stop latch inside
       the window, and walk the mode codes away from their start-up values.
     - No re-trim: the trim runs once at start-up, before ready, while the stop latch ignores full,
       and it holds over temperature without one (R7).
     - r7_cold_trim_hot and r7_hot_trim_cold: trimmed at -40 C and used at 85 C, and the reverse,
       4.2085 to 4.2333 V over the three corners (schematic). Over 20 mismatch samples a set at
       each corner (signoff sim, not in CI) 4.1921 to 4.2447 V.
   * - C2
     - serious
     - A stop that only parks the clock leaves the parallel-mode switches on, and about 28 uA then
       flows from the battery into the array through the parked plates.
     - The charge stop and the live check both clear decided one clk after they park the clock, so
       every switch turns off by the same path as at a window.
     - ``make charge-stop-runs`` (tt): with the battery above the stop the battery loses 0.20 to
       0.25 uA. r6_light_drop (every corner): -0.39 to -0.48 uA over the stopped interval.
   * - C3
     - serious
     - A pull-up from vbat cannot lift an open vbsns above vbat, so an open sense can never read full
       below the threshold, and the first form of the open-sense requirement could not be met.
     - The requirement became a stop between 4.15 and 4.25 V at the vbat pin with vbsns open on the
       pull-up (R9).
     - Row r9_open_sense.

Review of the drawn cell
------------------------

The landing with the drawn cell, the model and the datasheet was reviewed by reading its netlists,
benches, model and documents, by a clean-clone CI run, by whole-circuit runs at conditions that no
bench runs, and by speed runs of pump_pm. Figures are from the extracted cell at the corner named.
D5 and D10 are now built (rows d5_* and r6_*, and the D5 record at trtol 1), and the ratio plot of D8 is drawn from the clean-clone CI run of
e6696e9; D9 concerns the tracking of k, which comes after the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix as built
     - test or run
   * - D1
     - fatal
     - CI cost 410 to 457 CPU-minutes and 74 to 88 minutes on 8 cores. Every time point of a
       whole-circuit run evaluated 2,131 MOSFETs: 968 in the four extracted cells (each finger a
       device), 736 in the kit cells of rcp_decode and rcp_clkgen, 252 in the comparators.
     - The sequencing logic is rtl/rcp_logic.sv, co-simulated under Icarus. The benches simulate
       the project's own extraction of rcp_cell with its parallel fingers merged (95 MOSFETs a
       cell, as in the schematic, against 242). A convergence record judged trtol 7 with a 20 ns
       maximum step, which moved two trim codes at ss_cold, so the decks keep the tolerances that
       ngspice sets.
     - CPU of every bench in README.md; pending dr7_cpu_budget. pump_pm at tt took 1,824 s at the
       default tolerances with seven other runs on the machine (about 2,500 s before), with the
       battery current 418.14 uA against 418.1 uA. cell_pm on the merged netlist: 96.85, 113.42 and
       80.96 uA, the same as on Magic's own to four digits, in half the time (doc/notes.rst).
   * - D2
     - serious
     - Kit standard cells were simulated from the kit's netlist, with no junction areas or wire
       capacitance.
     - The sequencing logic left the transistor benches. Every kit cell that a bench names, among
       them those between the logic and the analog blocks (bench/logic_io.inc), comes from its
       extracted layout. The three kit inverters inside rcp_por and rcp_sh still get the kit's
       netlist from signoff (pending kit_cells_in_schematics).
     - Rows r11_* at every corner; the convergence record (doc/notes.rst).
   * - D3
     - serious
     - With the logic in Icarus, pump_pm's controller current no longer contains the logic's own
       current.
     - pump_gates runs the routed netlist of rcp_logic (196 kit cells, each from its extracted
       layout, and 618 fF of wire from the flow's SPEF, through flow/gates.py). The trim's clock
       stops once ready. controller_current reads pump_gates.ictl_ua.
     - pump_gates at tt; rows gates_* and the goals that compare it with pump_pm.
   * - D4
     - serious
     - smp's edges fell exactly on rising clk edges, so the window synchroniser's outcome depended
       on the simulator's step.
     - smp rises at 5.55 us and falls at 15.55 us in every whole-circuit bench, 50 ns from the
       nearest clk edge of either sense; the two-window benches use 24.05 and 34.05 us.
     - The logic bench drives smp 1 ns before and after a clk edge, rising and falling; rows r11_*
       at every corner.
   * - D5
     - serious
     - The charge-stop comparator is strobed on one rising clk edge in 16 while the pump runs, so
       every decision falls on a plate edge. With the battery at 4.22 V the stop latched within 2 us
       of the burst start, at least 7 mV below its quiet threshold of 4.229 V (tt).
     - The charge-stop comparator is strobed with the mode comparators at the end of each window,
       with the pump stopped, and the stop latch reads it one clk later (rtl/rcp_logic.sv); the
       logic bench checks that no charge-stop strobe comes while the pump runs, and the planted
       fault stop_strobe_while_pumping fails it. A held clock period over the strobe was
       simulated and not kept (doc/notes.rst).
     - d5_ramp (whole circuit, extracted cell, signoff sim; rows d5_pumping_stops, d5_ramp_stop,
       d5_ramp_pumped at every corner): with the battery raised by 2 mV in each pumping interval
       the first window to set the stop read 4.2195 V at tt (4.2175 V before it) against
       4.2195 V quiet, and 4.2175 V at ss_cold (4.2155 V before it) against 4.2177 V, within
       3 mV, and no stop was set while the pump ran (trtol 1, 5 ns). In the clean-clone CI run of
       e6696e9 (trtol 7, 20 ns, with the live check) the stop read 4.2255, 4.2175 and 4.2175 V at
       tt, ss_cold and ff_hot against 4.2195, 4.2177 and 4.2212 V quiet: 4 to 6 mV off at tt and
       ff_hot, where the latch decides near its trip less reliably; with the live check at trtol 1
       and 5 ns (signoff sim, the record) 4.2215, 4.2195 and 4.2215 V after 4.2195, 4.2175 and
       4.2195 V, within 2 mV of the quiet threshold at every corner.
   * - D7
     - minor
     - pytest skipped the datasheet plot test in CI because matplotlib was missing.
     - .ci/run installs python3-matplotlib.
     - The test runs in CI.
   * - D6
     - serious
     - The model's serial ceiling used a completed fraction of 0.55, a hand estimate. Model against
       the transistors at tt: serial-parallel row -3.6%, serial row -6.4%, Voc 1.3 V and Isc
       0.25 mA -10.9% into 2.75 V and -15.1% into 4.2 V.
     - The model bench runs the four extracted cells forced to serial mode (battery 4.2 and 2.75 V)
       and to serial-parallel mode (2.75 and 4.2 V), vsa held and stepped down, and fits at the
       corner the ceiling of a chain of cells (share of a complete transfer, knee, and the knee's
       rise with the cell step), the output resistance and drop of a cell inside a chain, and the
       input loss of each mode. No hand constant is left in model/rcp_model.sv for the pump.
     - Model bench figures model_error_spm_pct and model_error_sm_pct, against the pump forced to
       that mode on the array at the conditions of pump_spm and pump_sm: +1.1, +1.2 and -0.5% and
       -1.1, -2.4 and -1.9% at tt, ss_cold and ff_hot (``signoff sim`` of the model bench at each
       corner, extracted cell); model_agreement is unchanged (0.08, 0.16, 0.08%). ``make
       model-records`` at tt: +0.3% into 2.75 V and +1.8% into 4.2 V at Voc 1.3 V against the
       crossings' 37.9 and 35.7 uA. At ss_cold the array holds vsa there at 1.18 to 1.22 V, below
       the fitted points and inside the ceiling's soft knee, and the model gives 30.9 and 26.0 uA
       against 24.0 and 22.4 uA (+29 and +16%).
   * - D8
     - minor
     - The datasheet's ratio plot joined points of three battery voltages into zig-zag lines.
     - doc/datasheet.py draws, as Figure 5 of the published design, battery current and efficiency
       against 0.8·Voc/Vbat for each mode forced (the model's +gain=) and for the mode chosen, one
       Isc and battery a panel, the thresholds dotted, and the whole-circuit runs at tt (pump_pm,
       pump_spm, pump_sm and the crossings of ``make crossings-whole``) over the model's curves.
     - doc/datasheet_ratio.png from ``make datasheet`` on the clean-clone CI run of e6696e9,
       ``make model-records`` and ``make crossings-whole`` at tt; the efficiency is drawn only where
       the model charges the battery; tests/test_datasheet.py.
   * - D11
     - minor
     - The datasheet had rcp_por hold rst_n until vdd was up; it releases near 1.5 V, so on slow
       ramps the trim runs below 1.71 V.
     - Datasheet start-up text, supply-ramp condition, offset_mismatch_ff_hot.
     - No bench trims on a slow ramp.

Junctions of the drawn cell
---------------------------

Four cases leave a junction of rcp_cell forward biased by far more than a diode's knee, each the
emitter of a parasitic bipolar that the MOS models do not contain. Rows now hold every junction of
the cell at 0.3 V at most in the first window (r2_junctions) and at the first edges of a burst
(bench/sr1_burst.sp, one cell, a quarter of the array at Voc 4.0 V into 4.2 V). The window row
is met, and the burst rows stand in signoff/pending with their figures. Figures are from the extracted cell, in the clean-clone CI run
of 75494f7 for rows and in ``make records`` at tt for records.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - id
     - case
     - fix as built
     - test or run
   * - J1
     - First edges of a burst with vsa at Voc near the battery: the capacitors start charged to
       vin, about vsa, so a rising top plate climbs a threshold above vin before the pair's PMOS
       conducts.
     - Not changed. A soft start (capacitors emptied while parked, S_in and S_ser closed over 2 to
       4 us) met the rows of this bench, but let vin fall to -0.72 V at Voc 4.0 V into 2.75 V and
       was not kept (doc/notes.rst).
     - sr1_burst at every corner: pairs 1.04 to 1.18 V, switch wells, deep n-well and plate
       drivers 0.37 to 0.58 V (rows sr1_burst_pairs and sr1_burst_switches, pending). The whole
       circuit shows the same: in pump_pm at tt the first edges after the window put a top plate
       1.06 V above vout, while its row judges only 26 to 46 us.
   * - J2
     - The vh selector conducts nothing while vsa and vbat lie within a PMOS threshold of each
       other, so its own sources and the deep n-well carry the difference, and the switch gates
       pulled up from vh drag it further down.
     - Not changed. Pull-ups from the switches' own sources were tried and not kept
       (doc/notes.rst).
     - sr1_burst_selector: 0.45 to 0.90 V (pending).
   * - J3
     - In serial mode at Voc 1.3 V into 2.75 V the top plates rise 0.43 V above vout at tt and
       0.66 V at ss_cold, because the pair's PMOS has only vsa of gate drive.
     - Not changed. Three pair widths were simulated and not kept (doc/notes.rst).
     - r3_serial, the pump alone forced to serial mode at that point: 0.43, 0.64 and 0.29 V at tt,
       ss_cold and ff_hot (row r3_serial_top_plate, pending). The top plates are held at 0.4 V in
       every pump bench: rows r3_pm_top_plate, gates_top_plate, r3_spm_top_plate and
       r3_sm_top_plate.
   * - J4
     - Park pulls the high plate down alone in a window, and the NMOS drains fall below vin before
       the pair conducts.
     - Two 0.42/4 um NMOS tie the top plates to vin while parked, gated by pa, inside the pair's
       deep n-well.
     - r2_junctions: 0.37 V at tt and 0.21 V at ff_hot before, 0.00008, 0.020 and 0.0003 V at tt,
       ss_cold and ff_hot after (met). Before the ties, dr5_window in make records (tt),
       after parallel pumping into 2.75 V: in the second window the NMOS drains reach 0.39 V and
       the selector's sources 1.05 V. Over the whole run, at the burst starts after each window,
       the pairs reach 1.12 V, S_ser's well 0.92 V and S_out's 0.47 V, and the battery gives 1.8 mA
       over 50 ns (4.6 mA peak) into the cells as their switches close.
   * - J5
     - A brown-out of the whole circuit while pumping.
     - The release latch parks the cells with or without vdd (R4).
     - r4_whole in make records (vdd lost for 10 us at ratio 0.75, tt): the lowest top plate or
       vin is -0.13 V, inside the -0.3 V of R4. The junctions are not: a plate left high when the
       clock stopped rises with vsa until the latch parks it, so the PMOS drains reach 0.87 V above
       vout and the NMOS drains 0.64 V below vin, and when vdd returns vh sags in the selector's
       dead zone, 1.14 V below vbat, and S_ser's well reaches 0.39 V (pending r4_whole_junctions).
   * - J6
     - Wiring of the plates and vout adds to the charge drawn back from the battery.
     - The bottom-plate buses run along their own units and keep 3 um from the other capacitor,
       vout rises straight from S_out to the PMOS pair on one metal-3 strap, and the switch row
       puts vout next to its devices. The matching stays: units interleaved one by one, pairs
       common-centroid.
     - Wiring capacitance from signoff's pex: 4,248 fF before and 4,222 fF after, on 69,294 um2
       against 68,300. cell_pm at tt: 1.43 pC before, 1.39 pC after, of which about a third is
       ringing of the trapezoidal rule (0.94 pC under Gear integration). The parked top-plate ties
       of J4 bring it to 4,299 fF on 69,470 um2, and cell_pm to 1.49 pC at tt; pending
       dr2_pin_charge.

Crossings
---------

``make crossings`` runs each block's shortest bench at the crossings of the specification's ranges
(bench/records/crossings.toml): ss at -40 C and 1.8 V, ff at 85 C and 1.71 V, ss at 85 C and 1.71 V
with high passives, ff with high passives and ss with low passives at 27 C and 1.8 V. The doubler
cell is the extracted one. Every block works at every crossing, and the only row missed is
dr2_pin_charge, as at the corners.

.. list-table::
   :header-rows: 1

   * - bench
     - ss, -40 C
     - ff, 85 C, 1.71 V
     - ss, 85 C
     - ff, high R and C
     - ss, low R and C
   * - cell_pm, cell current (uA)
     - 99.9
     - 81.0
     - 110.3
     - 109.4
     - 85.4
   * - cell_pm, pin charge back (pC)
     - 1.27
     - 1.60
     - 1.22
     - 1.46
     - 1.42
   * - r4_brownout, lowest node (V)
     - -0.19
     - -0.26
     - -0.14
     - -0.25
     - -0.19
   * - startup, settling (us)
     - 2.68
     - 2.19
     - 2.98
     - 2.85
     - 2.34
   * - sh_loop, A1 and A2 margin (deg)
     - 74.0, 83.6
     - 72.5, 82.7
     - 75.1, 84.7
     - 75.5, 84.8
     - 72.6, 82.6
   * - charge_stop, threshold (V)
     - 4.235
     - 4.212
     - 4.210
     - 4.228
     - 4.230
   * - offset, worst after trim (mV)
     - 2.38
     - 1.89
     - 2.04
     - 1.45
     - 2.09

At ss and 85 C and at ff with high passives the charge-stop bisection reached its 40 us limit on
one step while tld still drifted by more than 5 uV in 1 us, so those two thresholds carry the
error of a divider that had not settled.

The whole circuit ran at the ends of the array and battery ranges at tt and ss_cold (part
crossings-whole). At Voc 1.3 V and Isc 0.25 mA it chooses serial mode and charges 37.9 and 24.0 uA
into 2.75 V and 35.7 and 22.4 uA into 4.2 V. At Voc 4.0 V and Isc 1 mA into 2.75 V it chooses
parallel mode and charges 457.4 uA at both corners. At Voc 4.0 V and Isc 1 mA into 4.2 V it
chooses parallel mode and charges 419.7 and 423.6 uA at 76.0% and 77.7% efficiency, with the trim
codes at 15, the top plates at most 0.11 V above vout and at most 0.01 uA into the IP in the
window (signoff sim of x_voc40_b42, extracted cell without the parked top-plate ties, which act
only while parked). Each run has one edge of decided and of each
mode register. At ss_cold the current into the IP in the first window again reaches 9.5 to 46 uA
for about 70 ns after the window opens, and the top plates rise 0.66 V above vout in serial mode
into 2.75 V.
