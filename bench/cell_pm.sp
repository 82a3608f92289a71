rcp_cell in parallel mode, vsa 2.5 V into a 4.2 V battery
.param vsa_v=2.5 vbat_v=4.2 tstart=2u tavg=4u tstop=8u nper=20

* supplies and battery
vvdd vdd_src 0 pwl(0 0 1u {vdd})
rvdd vdd_src vdd 1
vsa vsa_src 0 {vsa_v}
rsa vsa_src vsa 10
csa vsa 0 470p
vbat vbat_src 0 {vbat_v}
rbat vbat_src vbat 1
cbat vbat 0 100n

* logic inputs through kit cells
vck ck0 0 pulse(0 {vdd} {tstart} 1n 1n 99n 200n)
xck1 ck0 0 0 vdd vdd ck1 sky130_fd_sc_hd__clkbuf_1
xck2 ck1 0 0 vdd vdd phase sky130_fd_sc_hd__clkbuf_4
vrst rst0 0 pwl(0 0 1.5u 0 1.501u {vdd})
xrst rst0 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
vpark park0 0 pwl(0 0 1u {vdd} 1.8u {vdd} 1.801u 0)
xpark park0 0 0 vdd vdd park sky130_fd_sc_hd__buf_1
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
xen1 hi 0 0 vdd vdd en_in sky130_fd_sc_hd__buf_1
xen2 hi 0 0 vdd vdd en_ser sky130_fd_sc_hd__buf_1
xen3 hi 0 0 vdd vdd en_out sky130_fd_sc_hd__buf_1

xcell vsa vsa vbat vbat phase park en_in en_ser en_out rst_n vdd 0 rcp_cell

.save i(vbat) v(vsa) v(vbat) v(xcell.t1) v(xcell.t2) v(xcell.b1) v(xcell.b2) v(xcell.vin) v(xcell.vh)
.save @m.xcell.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcell.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]
.tran 0.1n {tstop} 0 0.5n

.control
run
let ibat = -i(vbat)
meas tran ibat_avg avg ibat from={tavg} to={tstop}
let ip1 = @m.xcell.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]
let ip2 = @m.xcell.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]
let ipair = ip1 + ip2
meas tran ipair_avg avg ipair from={tavg} to={tstop}
let back = (ip1 > 0) * ip1 + (ip2 > 0) * ip2
meas tran qback integ back from={tavg} to={tstop}
let over1 = v(xcell.t1) - v(vbat)
let over2 = v(xcell.t2) - v(vbat)
let under1 = v(xcell.vin) - v(xcell.t1)
let under2 = v(xcell.vin) - v(xcell.t2)
meas tran over1_max max over1 from={tavg} to={tstop}
meas tran over2_max max over2 from={tavg} to={tstop}
meas tran under1_max max under1 from={tavg} to={tstop}
meas tran under2_max max under2 from={tavg} to={tstop}
meas tran vin_avg avg v(xcell.vin) from={tavg} to={tstop}
let cell_ibat_ua = ibat_avg * 1e6
let qback_pc = qback / nper * 1e12
let ipair_ua = ipair_avg * 1e6
echo "cell_ibat_ua = $&cell_ibat_ua"
echo "qback_pc = $&qback_pc"
echo "ipair_ua = $&ipair_ua"
echo "top_over_v = $&over1_max $&over2_max"
echo "top_under_v = $&under1_max $&under2_max"
echo "vin_v = $&vin_avg"
.endc
.end
