two windows at ratio 0.75 with Isc 0.25 mA, into 4.2 V
.param isc=0.25m voc=3.94 vbat_v=4.2
.include $ROOT/bench/array.inc
.include $ROOT/bench/two_windows.inc
.end
