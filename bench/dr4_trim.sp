windows during the start-up trim at ratio 0.75, Isc 1 mA, into 4.2 V
.param isc=1m voc=3.94 vbat_v=4.2
.include $ROOT/bench/array.inc
* one window ends inside the trim, the next one spans the rise of ready
vsmp smpsrc 0 pwl(0 0 1.05u 0 1.051u {vdd} 3.55u {vdd} 3.551u 0 4.05u 0 4.051u {vdd} 9.05u {vdd} 9.051u 0)
.include $ROOT/bench/whole_env.inc
.include $ROOT/bench/logic_cosim.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include $ROOT/bench/tolerances.inc
save vsa vbat ready mode1 mode0 decided vpin#branch varr#branch
tran 2n 10.5u 0 $tmax
wrdata trimwin.txt v(decided) v(mode1) v(mode0) v(ready) v(vsa) i(vpin) i(varr)
rusage totalcputime
.endc
.end
