.include $ROOT/bench/array.inc
vsmp smpsrc 0 pwl(0 0 5.5u 0 5.501u {vdd} 15.5u {vdd} 15.501u 0)
.include $ROOT/bench/whole_env.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include $ROOT/bench/start_nodes.inc
save mode1 mode0 ready xtop.xctrl.decided vvdd#branch vbatoc#branch varr#branch vsense#branch vpin#branch
tran 2n 46u 0 5n
.include $ROOT/bench/start_check.inc
if excursion le 0.5
  wrdata whole.txt v(xtop.xctrl.decided) v(mode1) v(mode0) v(ready) v(vsa) v(vbat) i(vbatoc) i(varr) i(vvdd) i(vsense) i(vpin) v(xtop.xpump.vout0) v(xtop.xpump.xcell0.t1) v(xtop.xpump.xcell0.t2) v(xtop.xpump.vout1) v(xtop.xpump.xcell1.t1) v(xtop.xpump.xcell1.t2) v(xtop.xpump.vout2) v(xtop.xpump.xcell2.t1) v(xtop.xpump.xcell2.t2) v(xtop.xpump.vout3) v(xtop.xpump.xcell3.t1) v(xtop.xpump.xcell3.t2)
end
rusage totalcputime
.endc
