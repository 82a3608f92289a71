whole charger at Voc 3.94 V, Isc 1 mA, with the battery above the charge stop
.param isc=1m voc=3.94 vbat_v=4.3
.include $ROOT/bench/whole.inc
.end
