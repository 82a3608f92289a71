whole charger at ratio 0.75, Isc 1 mA, into 4.2 V, with the logic on transistors
.param isc=1m voc=3.94 vbat_v=4.2
.include $ROOT/bench/whole_run.inc
.include $ROOT/bench/logic_gates.inc
.end
