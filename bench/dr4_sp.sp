serial mode in the first window, parallel mode in the second, into 4.2 V
.param isc1=0.25m voc1=1.68 isc2=1m voc2=3.94 vbat_v=4.2
.include $ROOT/bench/array_step.inc
.include $ROOT/bench/two_windows.inc
.end
