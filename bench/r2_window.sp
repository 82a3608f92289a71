window at Voc 4.0 V, Isc 1 mA, with the battery at 2.75 V, after power-up and trim
.param isc=1m voc=4.0 vbat_v=2.75
.include $ROOT/bench/array.inc
vsmp smpsrc 0 pwl(0 0 5.55u 0 5.551u {vdd} 15.55u {vdd} 15.551u 0)
.include $ROOT/bench/whole_env.inc
.include $ROOT/bench/logic_cosim.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include $ROOT/bench/tolerances.inc
.include $ROOT/bench/start_nodes.inc
save mode1 mode0 ready decided vpin#branch varr#branch xtop.xpump.xcell0.gin xtop.xpump.xcell0.gser xtop.xpump.xcell0.gout xtop.xpump.xcell1.gin xtop.xpump.xcell1.gser xtop.xpump.xcell1.gout xtop.xpump.xcell2.gin xtop.xpump.xcell2.gser xtop.xpump.xcell2.gout xtop.xpump.xcell3.gin xtop.xpump.xcell3.gser xtop.xpump.xcell3.gout
tran 2n 17u 0 $tmax
.include $ROOT/bench/start_check.inc
if excursion le 0.5
  wrdata window.txt v(decided) v(mode1) v(mode0) v(ready) v(vsa) v(vbat) i(vpin) i(varr) v(xtop.xpump.xcell0.vin) v(xtop.xpump.xcell0.win) v(xtop.xpump.xcell0.wser) v(xtop.xpump.xcell0.t1) v(xtop.xpump.xcell0.t2) v(xtop.xpump.xcell0.vh) v(xtop.xpump.xcell0.gin) v(xtop.xpump.xcell0.gser) v(xtop.xpump.xcell0.gout) v(xtop.xpump.vout0) v(xtop.xpump.xcell1.vin) v(xtop.xpump.xcell1.win) v(xtop.xpump.xcell1.wser) v(xtop.xpump.xcell1.t1) v(xtop.xpump.xcell1.t2) v(xtop.xpump.xcell1.vh) v(xtop.xpump.xcell1.gin) v(xtop.xpump.xcell1.gser) v(xtop.xpump.xcell1.gout) v(xtop.xpump.vout1) v(xtop.xpump.xcell2.vin) v(xtop.xpump.xcell2.win) v(xtop.xpump.xcell2.wser) v(xtop.xpump.xcell2.t1) v(xtop.xpump.xcell2.t2) v(xtop.xpump.xcell2.vh) v(xtop.xpump.xcell2.gin) v(xtop.xpump.xcell2.gser) v(xtop.xpump.xcell2.gout) v(xtop.xpump.vout2) v(xtop.xpump.xcell3.vin) v(xtop.xpump.xcell3.win) v(xtop.xpump.xcell3.wser) v(xtop.xpump.xcell3.t1) v(xtop.xpump.xcell3.t2) v(xtop.xpump.xcell3.vh) v(xtop.xpump.xcell3.gin) v(xtop.xpump.xcell3.gser) v(xtop.xpump.xcell3.gout) v(xtop.xpump.vout3)
end
rusage totalcputime
.endc
.end
