whole charger at Voc 2.94 V, Isc 1 mA, with the battery above the charge stop
.param isc=1m voc=2.94 vbat_v=4.3
.include $ROOT/bench/whole.inc
.end
