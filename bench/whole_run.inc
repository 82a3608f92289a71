.include $ROOT/bench/array.inc
vsmp smpsrc 0 pwl(0 0 5.55u 0 5.551u {vdd} 15.55u {vdd} 15.551u 0)
.include $ROOT/bench/whole_env.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include $ROOT/bench/tolerances.inc
.include $ROOT/bench/start_nodes.inc
save mode1 mode0 ready decided vvdd#branch vbatoc#branch varr#branch vsense#branch vpin#branch c_hi4 c_hi3 c_hi2 c_hi1 c_hi0 c_lo4 c_lo3 c_lo2 c_lo1 c_lo0 c_ld4 c_ld3 c_ld2 c_ld1 c_ld0
tran 2n 46u 0 $tmax
.include $ROOT/bench/start_check.inc
if excursion le 0.5
  wrdata whole.txt v(decided) v(mode1) v(mode0) v(ready) v(vsa) v(vbat) i(vbatoc) i(varr) i(vvdd) i(vsense) i(vpin) v(c_hi4) v(c_hi3) v(c_hi2) v(c_hi1) v(c_hi0) v(c_lo4) v(c_lo3) v(c_lo2) v(c_lo1) v(c_lo0) v(c_ld4) v(c_ld3) v(c_ld2) v(c_ld1) v(c_ld0) v(xtop.xpump.vout0) v(xtop.xpump.xcell0.t1) v(xtop.xpump.xcell0.t2) v(xtop.xpump.vout1) v(xtop.xpump.xcell1.t1) v(xtop.xpump.xcell1.t2) v(xtop.xpump.vout2) v(xtop.xpump.xcell2.t1) v(xtop.xpump.xcell2.t2) v(xtop.xpump.vout3) v(xtop.xpump.xcell3.t1) v(xtop.xpump.xcell3.t2)
end
rusage totalcputime
.endc
