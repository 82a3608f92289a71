whole charger at ratio 0.56, Isc 0.5 mA, into 4.2 V
.param isc=0.5m voc=2.94 vbat_v=4.2
.include $ROOT/bench/whole.inc
.end
