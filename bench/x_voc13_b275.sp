whole charger at Voc 1.3 V, Isc 0.25 mA, into 2.75 V
.param isc=0.25m voc=1.3 vbat_v=2.75
.include $ROOT/bench/whole.inc
.end
