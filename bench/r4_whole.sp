whole charger at ratio 0.75, Isc 1 mA, into 4.2 V, vdd lost for 10 us while pumping
.param isc=1m voc=3.94 vbat_v=4.2
.include $ROOT/bench/array.inc
vsmp smpsrc 0 pwl(0 0 5.55u 0 5.551u {vdd} 15.55u {vdd} 15.551u 0)
.include $ROOT/bench/whole_env.inc
.param vdd_off=25.03u vdd_on=35.03u
.include $ROOT/bench/logic_cosim.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include $ROOT/bench/tolerances.inc
.include $ROOT/bench/start_nodes.inc
save decided ready vdd vsa vbat vvdd#branch vpin#branch
save xtop.xpump.vout0 xtop.xpump.vout1 xtop.xpump.vout2 xtop.xpump.vout3 xtop.xpump.xcell0.vin
save xtop.xpump.xcell0.win xtop.xpump.xcell0.wser xtop.xpump.xcell0.t1 xtop.xpump.xcell0.t2 xtop.xpump.xcell0.vh
save xtop.xpump.xcell0.gin xtop.xpump.xcell0.gser xtop.xpump.xcell0.gout xtop.xpump.xcell1.vin xtop.xpump.xcell1.win
save xtop.xpump.xcell1.wser xtop.xpump.xcell1.t1 xtop.xpump.xcell1.t2 xtop.xpump.xcell1.vh xtop.xpump.xcell1.gin
save xtop.xpump.xcell1.gser xtop.xpump.xcell1.gout xtop.xpump.xcell2.vin xtop.xpump.xcell2.win xtop.xpump.xcell2.wser
save xtop.xpump.xcell2.t1 xtop.xpump.xcell2.t2 xtop.xpump.xcell2.vh xtop.xpump.xcell2.gin xtop.xpump.xcell2.gser
save xtop.xpump.xcell2.gout xtop.xpump.xcell3.vin xtop.xpump.xcell3.win xtop.xpump.xcell3.wser xtop.xpump.xcell3.t1
save xtop.xpump.xcell3.t2 xtop.xpump.xcell3.vh xtop.xpump.xcell3.gin xtop.xpump.xcell3.gser xtop.xpump.xcell3.gout
tran 2n 44u 0 $tmax
.include $ROOT/bench/start_check.inc
if excursion le 0.5
  wrdata brownout.txt v(decided) v(ready) v(vdd) v(vsa) v(vbat) v(xtop.xpump.vout0) v(xtop.xpump.vout1) v(xtop.xpump.vout2) v(xtop.xpump.vout3) v(xtop.xpump.xcell0.vin) v(xtop.xpump.xcell0.win) v(xtop.xpump.xcell0.wser) v(xtop.xpump.xcell0.t1) v(xtop.xpump.xcell0.t2) v(xtop.xpump.xcell0.vh) v(xtop.xpump.xcell0.gin) v(xtop.xpump.xcell0.gser) v(xtop.xpump.xcell0.gout) v(xtop.xpump.xcell1.vin) v(xtop.xpump.xcell1.win) v(xtop.xpump.xcell1.wser) v(xtop.xpump.xcell1.t1) v(xtop.xpump.xcell1.t2) v(xtop.xpump.xcell1.vh) v(xtop.xpump.xcell1.gin) v(xtop.xpump.xcell1.gser) v(xtop.xpump.xcell1.gout) v(xtop.xpump.xcell2.vin) v(xtop.xpump.xcell2.win) v(xtop.xpump.xcell2.wser) v(xtop.xpump.xcell2.t1) v(xtop.xpump.xcell2.t2) v(xtop.xpump.xcell2.vh) v(xtop.xpump.xcell2.gin) v(xtop.xpump.xcell2.gser) v(xtop.xpump.xcell2.gout) v(xtop.xpump.xcell3.vin) v(xtop.xpump.xcell3.win) v(xtop.xpump.xcell3.wser) v(xtop.xpump.xcell3.t1) v(xtop.xpump.xcell3.t2) v(xtop.xpump.xcell3.vh) v(xtop.xpump.xcell3.gin) v(xtop.xpump.xcell3.gser) v(xtop.xpump.xcell3.gout)
end
rusage totalcputime
.endc
.end
