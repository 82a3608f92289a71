windows during the start-up trim at ratio 0.75, Isc 1 mA, into 4.2 V
.param isc=1m voc=3.94 vbat_v=4.2
.include $ROOT/bench/array.inc
* one window ends inside the trim, the next one spans the rise of ready
vsmp smpsrc 0 pwl(0 0 1u 0 1.001u {vdd} 3.5u {vdd} 3.501u 0 4u 0 4.001u {vdd} 9u {vdd} 9.001u 0)
.include $ROOT/bench/whole_env.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vsa vbat ready mode1 mode0 xtop.xctrl.decided vpin#branch varr#branch
tran 2n 10.5u 0 5n
wrdata trimwin.txt v(xtop.xctrl.decided) v(mode1) v(mode0) v(ready) v(vsa) i(vpin) i(varr)
rusage totalcputime
.endc
.end
