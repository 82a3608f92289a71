* solar array: Isc with a diode set for Voc/(N Vt) = 20 at any die temperature, lit in 1 us from
* dark so that the run starts from the operating point of an unlit array
.model darray d is={isc*exp(-20)} n={voc/(20*0.025865)}
iarr 0 arr pwl(0 0 1u {isc})
darr arr 0 darray temp=27
varr arr vsa 0
cin vsa 0 470p
