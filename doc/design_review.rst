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
     - bench/dr1_novdd.sp (vdd at 0 for 20 us, array at Voc 3.94 V): the largest battery current is 0.015 uA at tt, 0.004 uA at ss_cold and 0.36 uA at ff_hot (row dr1_battery_leak, limit 1 uA).
   * - DR2
     - fatal
     - A non-overlap gap at the bottom plates turns the PMOS pair on from vout into the idle plate
       and wastes charge every half period.
     - Both plates of a cell are driven from one phase through a cross-coupled inverter pair, with
       no dead time inside the cell.
     - bench/cell_pm.sp prints the charge returned from vout per period: 0.31 pC per period at tt, 0.20 pC at ss_cold and 0.43 pC at ff_hot, about 1% of the charge moved per period (row dr2_charge_back).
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
     - ``make records`` (bench/records/records.toml, tt, schematic). dr4_sp: serial mode in the first
       window (29.5 uA), parallel mode in the second (445.9 uA). dr4_ps: parallel, then serial
       (45.3 uA). decided has three edges and each mode register one or two, as the mode table
       requires, and none between strobes. From the start of the second window to 150 ns after
       decided, the largest 50 ns average of the current from the IP into vsa is 7.8 uA for the
       serial-to-parallel change and 346 uA for the reverse one, charge stored in the cells that
       returns to vsa as S_in0 closes (about 17 pC). The battery pin gives up to 1.4 mA and 3.8 mA in
       50 ns as the new S_out switches charge the cells' vout nodes. dr4_trim: a window that ends
       inside the trim and one that spans the rise of ready (4.70 us) latch nothing before ready;
       decided rises once, after the second window, in parallel mode.
   * - DR5
     - serious
     - A window at Voc 4.0 V after parallel pumping lets vsa rise past the floating vin and forward
       biases the wells of S_in and S_out.
     - Bulk selectors on S_in and S_ser, both plates parked low while the pump is stopped, deep
       n-well on vh.
     - dr5_window in ``make records`` (tt, schematic): a window at Voc 4.0 V after parallel pumping
       into 2.75 V. From the start of the window to the decision the largest forward bias is
       0.10 V on S_in's well, 0.19 V on S_ser's, 0.04 V on S_out's, 0.17 V on the PMOS pair's, 0.10 V
       on the deep n-well and 0.46 V on the NMOS pair's drains, when park pulls the high plate down
       alone and its top plate falls below vin before the pair conducts. vh drops to 1.7 V as the
       switch gates are pulled up at the start of the window, which forward biases the rail
       selector's own sources by 1.03 V. Both miss the 0.3 V limit. Row r2_wells holds the same
       figure at every corner (pending).
   * - DR6
     - serious
     - At Isc 0.1 mA the array capacitor does not regain Voc within the window, so the mode drifts
       to a higher gain.
     - Array capacitor of 470 pF in every bench. The error is towards a higher gain.
     - dr6_isc250 and dr6_isc100 in ``make records`` (tt, schematic): both windows choose parallel
       mode at Isc 0.25 mA (k·Voc sampled at 3.15 and 3.16 V) and at 0.1 mA (3.15 and 3.09 V), so the
       array regains Voc within the window. At 0.1 mA the parallel mode draws 31 uA from the battery
       while pumping (52.5 uA into it at 0.25 mA), the reverse current that the live check of the
       array voltage is to stop.
   * - DR7
     - serious
     - The whole-circuit runs and the charge-stop bisection exceed the CI time budget.
     - Divider strings of a few long segments. charge_stop and offset run the trim and the
       bisection in one transient with the codes held. The charge-stop comparator strobes on rising
       edges only.
     - CPU per bench at tt in README.md. A whole-circuit run takes about 24 CPU-minutes at tt,
       above the 10 minutes of the plan, so the case stays open (pending).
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
     - bench/cell_pm.sp prints the largest top-plate excursion above vout and below vin:
       0.18 V above vout and 0.14 V below vin at tt in steady pumping. At the first edge of a burst with vsa at Voc 3.94 V the excursion above vout reaches 1.04 V (one-cell run), which still forward biases the drain junction, so the case stays open. The kit's bipolars are not added to the cell yet (pending).
   * - SR2
     - serious
     - The pump rows are judged on the schematic cell, while the requirements hold them on the
       extracted layout.
     - Not built yet. Once the drawn cell exists it takes its layout key in
       signoff/isslightpump.toml, so that every pump bench simulates the extracted cell.
     - Pending until the drawn cell lands.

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
     - A whole-circuit run took about 35 CPU-minutes at tt (pump_pm on a loaded machine, 24 when
       quiet), because ngspice cuts trtol to 1 with XSPICE devices in the deck. At trtol 7 the
       recirculating mode registers flipped inside the window.
     - KLU and trtol 7 in the whole-circuit decks. The mode registers and decided are loaded
       through kit clock gates, so that only the edge after the strobe reaches them.
     - pump_pm at tt: 14.3 CPU-minutes, ibat, ictl and efficiency within 0.5% of the run at
       trtol 1, one edge of decided and of each mode register (35 and 15 edges before the fix).
       pump_pm at ss_cold: 10.6 CPU-minutes. CPU per bench in README.md.
   * - R2
     - fatal
     - At ff_hot with Voc 4.0 V, Isc 1 mA and the battery at 2.75 V the initial solution put
       div_array's inner nodes at -2,741 V and the run never pumped.
     - The array is lit from dark in 1 us in every whole-circuit bench, so the run starts from
       the operating point of an unlit array. Every whole-circuit bench checks its initial
       solution and writes no waveforms when a node lies more than 0.5 V outside the rails.
     - bench/r2_window.sp (power-up, trim, one window at Voc 4.0 V and 2.75 V): rows r2_mode,
       r2_wells and r2_start.
   * - R3
     - minor
     - In serial and serial-parallel mode a top plate might rise far enough above vout to forward
       bias the PMOS pair's drain.
     - No change.
     - Rows r3_sm_top_plate and r3_spm_top_plate, the largest excursion over the four cells.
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
     - ``make crossings`` runs the whole circuit at Voc 1.3 V into 2.75 and 4.2 V at tt and
       ss_cold.
   * - R11
     - serious
     - The whole-circuit benches judged averages and the mode at one instant, so a run whose
       registers flipped inside the window still passed.
     - Each whole-circuit bench counts the edges of decided and of each mode register and takes
       the largest 50 ns average of the current from the battery into the IP in the window.
     - Rows r11_*: one edge each, at most 10 uA.
