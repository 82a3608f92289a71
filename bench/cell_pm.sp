rcp_cell in parallel mode, vsa 2.36 V into a 4.2 V battery
.param vsa_v=2.36 vbat_v=4.2

* supplies and battery
vvdd vdd_src 0 pwl(0 0 0.5u {vdd})
rvdd vdd_src vdd 1
vsa vsa_src 0 {vsa_v}
rsa vsa_src vsa 10
csa vsa 0 10n
vbat vbat_src 0 {vbat_v}
rbat vbat_src vbat 1
cbat vbat 0 100n
vpin vbat vbat_cell 0

* logic inputs through kit cells
vck ck0 0 pulse(0 {vdd} 1u 1n 1n 99n 200n)
xck1 ck0 0 0 vdd vdd ck1 sky130_fd_sc_hd__clkbuf_1
xck2 ck1 0 0 vdd vdd phase sky130_fd_sc_hd__clkbuf_4
vrst rst0 0 pwl(0 0 0.7u 0 0.701u {vdd})
xrst rst0 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
vpark park0 0 pwl(0 0 0.5u {vdd} 0.9u {vdd} 0.901u 0)
xpark park0 0 0 vdd vdd park sky130_fd_sc_hd__buf_1
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
xen1 hi 0 0 vdd vdd en_in sky130_fd_sc_hd__buf_1
xen2 hi 0 0 vdd vdd en_ser sky130_fd_sc_hd__buf_1
xen3 hi 0 0 vdd vdd en_out sky130_fd_sc_hd__buf_1

xcell vsa vsa vbat_cell vout phase park en_in en_ser en_out rst_n vdd 0 rcp_cell

.save i(vbat) i(vpin) v(xcell.win) v(vsa) v(vbat) v(vout) v(xcell.t1) v(xcell.t2) v(xcell.b1) v(xcell.b2) v(xcell.vin)
* Pin currents are pulses of about 1 ns, so the step is held short to integrate them.
.save v(vsa) v(vbat_cell) v(vout) v(xcell.vin) v(xcell.t1) v(xcell.t2) v(xcell.b1) v(xcell.b2) v(xcell.vh) v(xcell.win) v(xcell.wser) v(xcell.hold)
.tran 0.2n 5u

.control
set from=3u
set to=5u
run
set startrails = ( vsa vbat )
set startnodes = ( vsa vbat_cell vout xcell.vin xcell.t1 xcell.t2 xcell.b1 xcell.b2 xcell.vh xcell.win xcell.wser xcell.hold )
.include $ROOT/bench/start_check.inc
meas tran ibat_avg avg i(vbat) from=$from to=$to

* charge drawn back from the battery pin, the pin source points into the cell
let back = i(vpin) * (i(vpin) gt 0)
meas tran qback integ back from=$from to=$to

* junction margins at the top plates
let over = max(v(xcell.t1), v(xcell.t2)) - v(vout)
let under = v(xcell.vin) - min(v(xcell.t1), v(xcell.t2))
meas tran over_max max over from=$from to=$to
meas tran under_max max under from=$from to=$to
let well = v(xcell.win) - v(vsa)
meas tran well_max max well from=$from to=$to

* plate crossing
meas tran trise when v(xcell.b1) = 1.25 rise=1 td=3.5u
meas tran tfall when v(xcell.b2) = 1.25 fall=1 td=3.5u

let cell_ibat_ua = ibat_avg * 1e6
let qback_pc = qback / 10 * 1e12
let cross_ns = (trise - tfall) * 1e9
echo "cell_ibat_ua = $&cell_ibat_ua"
echo "qback_pc = $&qback_pc"
echo "top_over_v = $&over_max"
echo "top_under_v = $&under_max"
echo "cross_ns = $&cross_ns"
echo "well_over_v = $&well_max"
.endc
.end
