whole charger at Voc 4.0 V, Isc 1 mA, into 2.75 V
.param isc=1m voc=4.0 vbat_v=2.75
.include $ROOT/bench/whole.inc
.end
