two windows at ratio 0.75 with Isc 0.1 mA, into 4.2 V
.param isc=0.1m voc=3.94 vbat_v=4.2
.include $ROOT/bench/array.inc
.include $ROOT/bench/two_windows.inc
.end
