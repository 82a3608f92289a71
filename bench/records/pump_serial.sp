rcp_pump forced to serial mode at Voc 1.68 V, Isc 0.25 mA, into 4.2 V
.param isc=0.25m voc=1.68 vbat_v=4.2
.include $ROOT/bench/array.inc
.include $ROOT/design/rcp_pump.spice

* supply and battery
vvdd vdd_src 0 pwl(0 0 0.5u {vdd})
rvdd vdd_src vdd 1
vbatoc batoc 0 {vbat_v}
rbat vbat batoc 1
cbat vbat 0 100n

* clock, reset and park through kit cells; the clock starts once the array is up at Voc
vck ck0 0 pulse(0 {vdd} 5u 1n 1n 99n 200n)
xck1 ck0 0 0 vdd vdd ck1 sky130_fd_sc_hd__clkbuf_1
xck2 ck1 0 0 vdd vdd phase sky130_fd_sc_hd__clkbuf_4
cwphase phase 0 40f
vrst rst0 0 pwl(0 0 0.7u 0 0.701u {vdd})
xrst rst0 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
vpark park0 0 pwl(0 0 0.5u {vdd} 4.95u {vdd} 4.951u 0)
xpark park0 0 0 vdd vdd park sky130_fd_sc_hd__buf_2

* serial-mode enables, cell 0 first: en_in 1000, en_ser 1111, en_out 0001
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
xon hi 0 0 vdd vdd on sky130_fd_sc_hd__buf_1
xoff lo 0 0 vdd vdd off sky130_fd_sc_hd__buf_1
xpump vsa vbat phase park on off off off on on on on off off off on rst_n vdd 0 rcp_pump

.option klu
* The chain of four cells settles to within 0.5% about 13 us after the clock starts, so the average
* is taken from 18 to 20 us.
.control
set from=18u
set to=20u
save v(vsa) i(vbatoc) i(varr)
tran 1n 20u 0 5n
meas tran ibat avg i(vbatoc) from=$from to=$to
meas tran iarray avg i(varr) from=$from to=$to
meas tran vsa_avg avg v(vsa) from=$from to=$to
let ibat_ua = ibat * 1e6
let iarray_ua = iarray * 1e6
echo "ibat_ua = $&ibat_ua"
echo "iarray_ua = $&iarray_ua"
echo "vsa_v = $&vsa_avg"
rusage totalcputime
.endc
.end
