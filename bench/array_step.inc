* solar array stepped from isc1, voc1 to isc2, voc2 early in the second window, as the diode of
* array.inc written out, so that Voc/(N Vt) stays 20 across the step
visc iscn 0 pwl(0 {isc1} 24.5u {isc1} 24.6u {isc2})
vvoc vocn 0 pwl(0 {voc1} 24.5u {voc1} 24.6u {voc2})
barr 0 arr i = v(iscn) * (1 - exp(20 * (v(arr) - v(vocn)) / v(vocn)))
varr arr vsa 0
cin vsa 0 470p
