whole charger at ratio 0.75, Isc 1 mA into 4.2 V, the light dropping to Isc 50 uA while pumping
* Pump_pm's conditions, with the array current stepped from 1 mA to 50 uA in 100 ns at 30 us, where
* the pump has run for 14 us; the array's diode stays, so its Voc falls with the light. The run goes
* on to 100 us, so that the stopped interval, which lasts to the next window, is mostly quiet.
.param isc=1m voc=3.94 vbat_v=4.2 isc_low=50u
.model darray d is={isc*exp(-20)} n={voc/(20*0.025865)}
iarr 0 arr pwl(0 0 1u {isc} 30u {isc} 30.1u {isc_low})
darr arr 0 darray temp=27
varr arr vsa 0
cin vsa 0 470p
vsmp smpsrc 0 pwl(0 0 5.55u 0 5.551u {vdd} 15.55u {vdd} 15.551u 0)
.include $ROOT/bench/whole_env.inc
.include $ROOT/bench/logic_cosim.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include $ROOT/bench/tolerances.inc
.include $ROOT/bench/start_nodes.inc
save decided mode1 mode0 ready vsa vbat vbatoc#branch varr#branch
tran 2n 100u 0 $tmax
.include $ROOT/bench/start_check.inc
if excursion le 0.5
  wrdata light.txt v(decided) v(mode1) v(mode0) v(ready) v(vsa) v(vbat) i(vbatoc) i(varr)
end
rusage totalcputime
.endc
.end
