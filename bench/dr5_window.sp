second window at Voc 4.0 V after parallel pumping into a 2.75 V battery
.param isc=1m voc=4.0 vbat_v=2.75
.include $ROOT/bench/array.inc
.include $ROOT/bench/two_windows.inc
.end
