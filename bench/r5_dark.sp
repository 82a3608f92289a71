whole charger in the dark, with the battery above the charge stop
* 1 nA of light current keeps a saturation current in the array's diode model; vsa then rests
* where the divider's load meets it, far below vbat, as in the dark
.param isc=1n voc=3.94 vbat_v=4.3
.include $ROOT/bench/whole.inc
.end
