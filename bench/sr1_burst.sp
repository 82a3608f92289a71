rcp_cell burst start, a quarter of the array at Voc 4.0 V into a 4.2 V battery, parallel mode
.param isc=0.25m voc=4.0 vbat_v=4.2

* supplies and battery
vvdd vdd_src 0 pwl(0 0 0.5u {vdd})
rvdd vdd_src vdd 1
* a quarter of the array and of its input capacitor, lit from the start
.model darray d is={isc*exp(-20)} n={voc/(20*0.025865)}
iarr 0 vsa {isc}
darr vsa 0 darray temp=27
cin vsa 0 120p
vbat vbat_src 0 {vbat_v}
rbat vbat_src vbat 1
cbat vbat 0 100n

* logic inputs through kit cells: released and enabled while parked, then the first edge at 3 us
vck ck0 0 pulse(0 {vdd} 3u 1n 1n 99n 200n)
xck1 ck0 0 0 vdd vdd ck1 sky130_fd_sc_hd__clkbuf_1
xck2 ck1 0 0 vdd vdd phase sky130_fd_sc_hd__clkbuf_4
vrst rst0 0 pwl(0 0 0.7u 0 0.701u {vdd})
xrst rst0 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
vpark park0 0 pwl(0 0 0.5u {vdd} 2.9u {vdd} 2.901u 0)
xpark park0 0 0 vdd vdd park sky130_fd_sc_hd__buf_1
ven en0 0 pwl(0 0 0.9u 0 0.901u {vdd})
xen1 en0 0 0 vdd vdd en_in sky130_fd_sc_hd__buf_1
xen2 en0 0 0 vdd vdd en_ser sky130_fd_sc_hd__buf_1
xen3 en0 0 0 vdd vdd en_out sky130_fd_sc_hd__buf_1

xcell vsa vsa vbat vout phase park en_in en_ser en_out rst_n vdd 0 rcp_cell

.save v(vsa) v(vbat) v(vout) v(xcell.t1) v(xcell.t2) v(xcell.b1) v(xcell.b2) v(xcell.vin) v(xcell.vh)
+ v(xcell.win) v(xcell.wser) v(xcell.gin) v(xcell.gser) v(xcell.gout)
.save v(vsa) v(vbat) v(vout) v(xcell.vin) v(xcell.t1) v(xcell.t2) v(xcell.b1) v(xcell.b2) v(xcell.vh) v(xcell.win) v(xcell.wser) v(xcell.hold)
.tran 0.5n 12u

.control
run
set startrails = ( vsa vbat )
set startnodes = ( vsa vbat vout xcell.vin xcell.t1 xcell.t2 xcell.b1 xcell.b2 xcell.vh xcell.win xcell.wser xcell.hold )
.include $ROOT/bench/start_check.inc
set from=2.8u
set to=12u

* pairs: PMOS drains against vout, NMOS drains against vin
let top = max(v(xcell.t1), v(xcell.t2))
let bot = min(v(xcell.t1), v(xcell.t2))
let pair = max(top - v(vout), v(xcell.vin) - bot)
meas tran pair_v max pair from=$from to=$to

* switch wells, the deep n-well on vh, and the plate drivers
let s_in = max(v(vsa), v(xcell.vin)) - v(xcell.win)
let s_ser = max(v(vsa), v(xcell.vin)) - v(xcell.wser)
let s_out = v(vout) - v(vbat)
let dnw = v(xcell.vin) - v(xcell.vh)
let drive = max(max(v(xcell.b1), v(xcell.b2)) - v(vsa), 0 - min(v(xcell.b1), v(xcell.b2)))
let switch = max(max(max(s_in, s_ser), max(s_out, dnw)), drive)
meas tran switch_v max switch from=$from to=$to

* the rail selector's sources against vh
let selector = max(v(vsa), v(vbat)) - v(xcell.vh)
meas tran selector_v max selector from=$from to=$to
.endc
.end
