whole charger at ratio 0.32, Isc 0.25 mA, into 4.2 V
.param isc=0.25m voc=1.68 vbat_v=4.2
.include $ROOT/bench/whole.inc
.end
