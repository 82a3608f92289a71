rcp_cell brown-out while pumping at vsa 3.94 V into 4.2 V, vdd back with the reset held
.param vsa_v=3.94 vbat_v=4.2

* vdd lost in 10 ns in the middle of a clock phase, back 10 us later in 1 us
vvdd vdd_src 0 pwl(0 0 0.5u {vdd} 3.05u {vdd} 3.06u 0 13u 0 14u {vdd})
rvdd vdd_src vdd 1
vsa vsa_src 0 {vsa_v}
rsa vsa_src vsa 10
csa vsa 0 10n
vbat vbat_src 0 {vbat_v}
rbat vbat_src vbat 1
cbat vbat 0 100n

* logic inputs through kit cells, all on vdd
vck ck0 0 pulse(0 {vdd} 1u 1n 1n 99n 200n)
xck1 ck0 0 0 vdd vdd ck1 sky130_fd_sc_hd__clkbuf_1
xck2 ck1 0 0 vdd vdd phase sky130_fd_sc_hd__clkbuf_4
* the controller has no supply to park or reset before vdd is gone, and parks once it is back
vrst rst0 0 pwl(0 0 0.7u 0 0.701u {vdd} 3.05u {vdd} 3.051u 0 16u 0 16.001u {vdd})
xrst rst0 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
vpark park0 0 pwl(0 0 0.5u {vdd} 0.9u {vdd} 0.901u 0 13u 0 13.001u {vdd})
xpark park0 0 0 vdd vdd park sky130_fd_sc_hd__buf_1
ven en0 0 pwl(0 0 0.8u 0 0.801u {vdd} 3.05u {vdd} 3.051u 0)
xen1 en0 0 0 vdd vdd en_in sky130_fd_sc_hd__buf_1
xen2 en0 0 0 vdd vdd en_ser sky130_fd_sc_hd__buf_1
xen3 en0 0 0 vdd vdd en_out sky130_fd_sc_hd__buf_1

xcell vsa vsa vbat vout phase park en_in en_ser en_out rst_n vdd 0 rcp_cell

.save v(vdd) v(vsa) v(vout) v(xcell.t1) v(xcell.t2) v(xcell.b1) v(xcell.b2) v(xcell.vin) v(xcell.hold) v(xcell.vh)
+ v(xcell.rel) v(xcell.gin) v(xcell.gout) i(vbat)
.save v(vsa) v(vbat) v(vout) v(xcell.vin) v(xcell.t1) v(xcell.t2) v(xcell.b1) v(xcell.b2) v(xcell.vh) v(xcell.win) v(xcell.wser) v(xcell.hold)
.tran 1n 18u

.control
run
set startrails = ( vsa vbat )
set startnodes = ( vsa vbat vout xcell.vin xcell.t1 xcell.t2 xcell.b1 xcell.b2 xcell.vh xcell.win xcell.wser xcell.hold )
.include $ROOT/bench/start_check.inc
meas tran t1_min min v(xcell.t1) from=2.5u to=18u
meas tran t2_min min v(xcell.t2) from=2.5u to=18u
meas tran vin_min min v(xcell.vin) from=2.5u to=18u
let top_low_v = min(t1_min, t2_min)
let low_v = min(top_low_v, vin_min)
meas tran hold_at max v(xcell.hold) from=12u to=13u
meas tran vh_at max v(xcell.vh) from=12u to=13u
meas tran rel_at max v(xcell.rel) from=12u to=13u
meas tran gin_at min v(xcell.gin) from=12u to=13u
meas tran gout_at min v(xcell.gout) from=12u to=13u
let iout = -i(vbat)
meas tran leak avg iout from=8u to=13u
let ileak_ua = leak * 1e6
echo "top_low_v = $&top_low_v"
echo "vin_low_v = $&vin_min"
echo "low_v = $&low_v"
echo "hold_v = $&hold_at"
echo "ileak_ua = $&ileak_ua"
.endc
.end
