whole charger at ratio 0.75, Isc 1 mA, the battery raised through the charge stop while pumping
* Pump_pm's conditions, with a window of 10 us after the trim and then seven of 6 us, 6 us apart.
* The battery starts at 4.2135 V and rises by 2 mV 3 us into each pumping interval, so the window
* that follows reads 4.2155 to 4.2275 V: 6 mV below to 8 mV above the tt threshold of charge_stop.
.param isc=1m voc=3.94 vbat_v=4.2135
.include $ROOT/bench/array.inc
vsmp smpsrc 0 pwl(0 0 5.55u 0 5.551u {vdd} 15.55u {vdd} 15.551u 0 21.55u 0 21.551u {vdd} 27.55u {vdd}
+ 27.551u 0 33.55u 0 33.551u {vdd} 39.55u {vdd} 39.551u 0 45.55u 0 45.551u {vdd} 51.55u {vdd} 51.551u 0
+ 57.55u 0 57.551u {vdd} 63.55u {vdd} 63.551u 0 69.55u 0 69.551u {vdd} 75.55u {vdd} 75.551u 0 81.55u 0
+ 81.551u {vdd} 87.55u {vdd} 87.551u 0 93.55u 0 93.551u {vdd} 99.55u {vdd} 99.551u 0)
.include $ROOT/bench/whole_env.inc
.param ramp_t0=18.55u ramp_period=12u ramp_dv=2m
.include $ROOT/bench/logic_cosim.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The deck keeps the tolerances that ngspice sets with a co-simulated device (trtol 1, 5 ns step):
* at trtol 7 and 20 ns the window that set the stop differed from theirs at tt and ff_hot, and
* moved between runs of the same circuit (doc/notes.rst).
.include $ROOT/bench/start_nodes.inc
save smp q_stop batoc vbat decided mode1 mode0 ready
tran 2n 101u 0 5n
.include $ROOT/bench/start_check.inc
if excursion le 0.5
  wrdata ramp.txt v(smp) v(q_stop) v(batoc) v(vbat) v(decided) v(mode1) v(mode0) v(ready)
end
rusage totalcputime
.endc
.end
