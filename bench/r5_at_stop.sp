whole charger at Voc 3.94 V, Isc 1 mA, with the battery at the charge-stop threshold
* 4.229 V is the threshold that charge_stop gives at tt; the comparator then decides either way
.param isc=1m voc=3.94 vbat_v=4.229
.include $ROOT/bench/whole.inc
.end
