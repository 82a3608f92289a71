rcp_pump forced to serial mode at Voc 1.3 V, Isc 0.25 mA, into a 2.75 V battery
.param isc=0.25m voc=1.3 vbat_v=2.75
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
.control
save v(vsa) i(vbatoc) v(xpump.vout0) v(xpump.vout1) v(xpump.vout2) v(xpump.vout3)
+ v(xpump.xcell0.t1) v(xpump.xcell0.t2) v(xpump.xcell1.t1) v(xpump.xcell1.t2)
+ v(xpump.xcell2.t1) v(xpump.xcell2.t2) v(xpump.xcell3.t1) v(xpump.xcell3.t2)
save vsa vbat batoc xpump.vout0 xpump.xcell0.vin xpump.xcell0.t1 xpump.xcell0.t2 xpump.xcell0.b1 xpump.xcell0.b2 xpump.xcell0.vh xpump.xcell0.win xpump.xcell0.wser xpump.xcell0.hold xpump.vout1 xpump.xcell1.vin xpump.xcell1.t1 xpump.xcell1.t2 xpump.xcell1.b1 xpump.xcell1.b2 xpump.xcell1.vh xpump.xcell1.win xpump.xcell1.wser xpump.xcell1.hold xpump.vout2 xpump.xcell2.vin xpump.xcell2.t1 xpump.xcell2.t2 xpump.xcell2.b1 xpump.xcell2.b2 xpump.xcell2.vh xpump.xcell2.win xpump.xcell2.wser xpump.xcell2.hold xpump.vout3 xpump.xcell3.vin xpump.xcell3.t1 xpump.xcell3.t2 xpump.xcell3.b1 xpump.xcell3.b2 xpump.xcell3.vh xpump.xcell3.win xpump.xcell3.wser xpump.xcell3.hold
tran 1n 20u 0 5n
set startrails = ( vsa batoc )
set startnodes = ( vsa vbat batoc xpump.vout0 xpump.xcell0.vin xpump.xcell0.t1 xpump.xcell0.t2 xpump.xcell0.b1 xpump.xcell0.b2 xpump.xcell0.vh xpump.xcell0.win xpump.xcell0.wser xpump.xcell0.hold xpump.vout1 xpump.xcell1.vin xpump.xcell1.t1 xpump.xcell1.t2 xpump.xcell1.b1 xpump.xcell1.b2 xpump.xcell1.vh xpump.xcell1.win xpump.xcell1.wser xpump.xcell1.hold xpump.vout2 xpump.xcell2.vin xpump.xcell2.t1 xpump.xcell2.t2 xpump.xcell2.b1 xpump.xcell2.b2 xpump.xcell2.vh xpump.xcell2.win xpump.xcell2.wser xpump.xcell2.hold xpump.vout3 xpump.xcell3.vin xpump.xcell3.t1 xpump.xcell3.t2 xpump.xcell3.b1 xpump.xcell3.b2 xpump.xcell3.vh xpump.xcell3.win xpump.xcell3.wser xpump.xcell3.hold )
.include $ROOT/bench/start_check.inc

* steady pumping, after the chain has settled
set from=16u
set to=20u
let over0 = max(v(xpump.xcell0.t1), v(xpump.xcell0.t2)) - v(xpump.vout0)
let over1 = max(v(xpump.xcell1.t1), v(xpump.xcell1.t2)) - v(xpump.vout1)
let over2 = max(v(xpump.xcell2.t1), v(xpump.xcell2.t2)) - v(xpump.vout2)
let over3 = max(v(xpump.xcell3.t1), v(xpump.xcell3.t2)) - v(xpump.vout3)
let over = max(max(over0, over1), max(over2, over3))
meas tran top_over_v max over from=$from to=$to
meas tran ibat avg i(vbatoc) from=$from to=$to
let ibat_ua = ibat * 1e6
echo "ibat_ua = $&ibat_ua"
rusage totalcputime
.endc
.end
