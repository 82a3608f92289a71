parallel mode in the first window, serial mode in the second, into 4.2 V
.param isc1=1m voc1=3.94 isc2=0.25m voc2=1.68 vbat_v=4.2
.include $ROOT/bench/array_step.inc
.include $ROOT/bench/two_windows.inc
.end
