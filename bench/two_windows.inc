* windows from 5.5 to 15.5 us and from 24 to 34 us, pumping after each
vsmp smpsrc 0 pwl(0 0 5.55u 0 5.551u {vdd} 15.55u {vdd} 15.551u 0 24.05u 0 24.051u {vdd} 34.05u {vdd} 34.051u 0)
.include $ROOT/bench/whole_env.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include $ROOT/bench/tolerances.inc
save vsa vbat ready mode1 mode0 decided xtop.xctrl.vkh vpin#branch vbatoc#branch varr#branch
save xtop.xpump.vout0 xtop.xpump.vout1 xtop.xpump.vout2 xtop.xpump.vout3
save xtop.xpump.xcell0.vin xtop.xpump.xcell0.win xtop.xpump.xcell0.wser xtop.xpump.xcell0.t1 xtop.xpump.xcell0.t2 xtop.xpump.xcell0.vh xtop.xpump.xcell0.gin xtop.xpump.xcell0.gser xtop.xpump.xcell0.gout
save xtop.xpump.xcell1.vin xtop.xpump.xcell1.win xtop.xpump.xcell1.wser xtop.xpump.xcell1.t1 xtop.xpump.xcell1.t2 xtop.xpump.xcell1.vh xtop.xpump.xcell1.gin xtop.xpump.xcell1.gser xtop.xpump.xcell1.gout
save xtop.xpump.xcell2.vin xtop.xpump.xcell2.win xtop.xpump.xcell2.wser xtop.xpump.xcell2.t1 xtop.xpump.xcell2.t2 xtop.xpump.xcell2.vh xtop.xpump.xcell2.gin xtop.xpump.xcell2.gser xtop.xpump.xcell2.gout
save xtop.xpump.xcell3.vin xtop.xpump.xcell3.win xtop.xpump.xcell3.wser xtop.xpump.xcell3.t1 xtop.xpump.xcell3.t2 xtop.xpump.xcell3.vh xtop.xpump.xcell3.gin xtop.xpump.xcell3.gser xtop.xpump.xcell3.gout
tran 2n 42u 0 $tmax
wrdata twowin.txt v(decided) v(mode1) v(mode0) v(ready) v(vsa) v(vbat) v(xtop.xctrl.vkh) i(vpin) i(vbatoc) i(varr) v(xtop.xpump.vout0) v(xtop.xpump.vout1) v(xtop.xpump.vout2) v(xtop.xpump.vout3) v(xtop.xpump.xcell0.vin) v(xtop.xpump.xcell0.win) v(xtop.xpump.xcell0.wser) v(xtop.xpump.xcell0.t1) v(xtop.xpump.xcell0.t2) v(xtop.xpump.xcell0.vh) v(xtop.xpump.xcell0.gin) v(xtop.xpump.xcell0.gser) v(xtop.xpump.xcell0.gout) v(xtop.xpump.xcell1.vin) v(xtop.xpump.xcell1.win) v(xtop.xpump.xcell1.wser) v(xtop.xpump.xcell1.t1) v(xtop.xpump.xcell1.t2) v(xtop.xpump.xcell1.vh) v(xtop.xpump.xcell1.gin) v(xtop.xpump.xcell1.gser) v(xtop.xpump.xcell1.gout) v(xtop.xpump.xcell2.vin) v(xtop.xpump.xcell2.win) v(xtop.xpump.xcell2.wser) v(xtop.xpump.xcell2.t1) v(xtop.xpump.xcell2.t2) v(xtop.xpump.xcell2.vh) v(xtop.xpump.xcell2.gin) v(xtop.xpump.xcell2.gser) v(xtop.xpump.xcell2.gout) v(xtop.xpump.xcell3.vin) v(xtop.xpump.xcell3.win) v(xtop.xpump.xcell3.wser) v(xtop.xpump.xcell3.t1) v(xtop.xpump.xcell3.t2) v(xtop.xpump.xcell3.vh) v(xtop.xpump.xcell3.gin) v(xtop.xpump.xcell3.gser) v(xtop.xpump.xcell3.gout)
rusage totalcputime
.endc
.include $ROOT/bench/logic_cosim.inc
