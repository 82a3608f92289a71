rcp_pump with vdd absent, battery at 4.2 V and the array at open circuit
.param isc=1m voc=3.94

* array and battery
iarr 0 vsa {isc}
darr vsa 0 darray temp=27
.model darray d is={isc*exp(-20)} n={voc/(20*0.025865)}
carr vsa 0 470p
vbat vbat_src 0 4.2
rbat vbat_src vbat 1
cbat vbat 0 100n

* vdd held at 0, logic inputs from unpowered kit cells
vvdd vdd_src 0 0
rvdd vdd_src vdd 1
vlo lo0 0 0
xck lo0 0 0 vdd vdd phase sky130_fd_sc_hd__clkbuf_4
xpark lo0 0 0 vdd vdd park sky130_fd_sc_hd__buf_1
xrst lo0 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
xen0 lo0 0 0 vdd vdd en_in0 sky130_fd_sc_hd__buf_1
xen1 lo0 0 0 vdd vdd en_in1 sky130_fd_sc_hd__buf_1
xen2 lo0 0 0 vdd vdd en_in2 sky130_fd_sc_hd__buf_1
xen3 lo0 0 0 vdd vdd en_in3 sky130_fd_sc_hd__buf_1
xen4 lo0 0 0 vdd vdd en_ser0 sky130_fd_sc_hd__buf_1
xen5 lo0 0 0 vdd vdd en_ser1 sky130_fd_sc_hd__buf_1
xen6 lo0 0 0 vdd vdd en_ser2 sky130_fd_sc_hd__buf_1
xen7 lo0 0 0 vdd vdd en_ser3 sky130_fd_sc_hd__buf_1
xen8 lo0 0 0 vdd vdd en_out0 sky130_fd_sc_hd__buf_1
xen9 lo0 0 0 vdd vdd en_out1 sky130_fd_sc_hd__buf_1
xen10 lo0 0 0 vdd vdd en_out2 sky130_fd_sc_hd__buf_1
xen11 lo0 0 0 vdd vdd en_out3 sky130_fd_sc_hd__buf_1

.include design/rcp_pump.spice
xpump vsa vbat phase park en_in0 en_in1 en_in2 en_in3 en_ser0 en_ser1 en_ser2 en_ser3
+ en_out0 en_out1 en_out2 en_out3 rst_n vdd 0 rcp_pump

.save v(vsa) i(vbat) v(xpump.xcell0.vh) v(xpump.xcell3.gout)
.save v(vsa) v(vbat) v(xpump.vout0) v(xpump.xcell0.vin) v(xpump.xcell0.t1) v(xpump.xcell0.t2) v(xpump.xcell0.b1) v(xpump.xcell0.b2) v(xpump.xcell0.vh) v(xpump.xcell0.win) v(xpump.xcell0.wser) v(xpump.xcell0.hold) v(xpump.vout1) v(xpump.xcell1.vin) v(xpump.xcell1.t1) v(xpump.xcell1.t2) v(xpump.xcell1.b1) v(xpump.xcell1.b2) v(xpump.xcell1.vh) v(xpump.xcell1.win) v(xpump.xcell1.wser) v(xpump.xcell1.hold) v(xpump.vout2) v(xpump.xcell2.vin) v(xpump.xcell2.t1) v(xpump.xcell2.t2) v(xpump.xcell2.b1) v(xpump.xcell2.b2) v(xpump.xcell2.vh) v(xpump.xcell2.win) v(xpump.xcell2.wser) v(xpump.xcell2.hold) v(xpump.vout3) v(xpump.xcell3.vin) v(xpump.xcell3.t1) v(xpump.xcell3.t2) v(xpump.xcell3.b1) v(xpump.xcell3.b2) v(xpump.xcell3.vh) v(xpump.xcell3.win) v(xpump.xcell3.wser) v(xpump.xcell3.hold)
.tran 20n 20u

.control
run
set startrails = ( vsa vbat )
set startnodes = ( vsa vbat xpump.vout0 xpump.xcell0.vin xpump.xcell0.t1 xpump.xcell0.t2 xpump.xcell0.b1 xpump.xcell0.b2 xpump.xcell0.vh xpump.xcell0.win xpump.xcell0.wser xpump.xcell0.hold xpump.vout1 xpump.xcell1.vin xpump.xcell1.t1 xpump.xcell1.t2 xpump.xcell1.b1 xpump.xcell1.b2 xpump.xcell1.vh xpump.xcell1.win xpump.xcell1.wser xpump.xcell1.hold xpump.vout2 xpump.xcell2.vin xpump.xcell2.t1 xpump.xcell2.t2 xpump.xcell2.b1 xpump.xcell2.b2 xpump.xcell2.vh xpump.xcell2.win xpump.xcell2.wser xpump.xcell2.hold xpump.vout3 xpump.xcell3.vin xpump.xcell3.t1 xpump.xcell3.t2 xpump.xcell3.b1 xpump.xcell3.b2 xpump.xcell3.vh xpump.xcell3.win xpump.xcell3.wser xpump.xcell3.hold )
.include $ROOT/bench/start_check.inc
let iout = -i(vbat)
meas tran leak avg iout from=10u to=20u
meas tran leak_max max iout from=1u to=20u
meas tran vh_min min v(xpump.xcell0.vh) from=10u to=20u
let ibat_leak_ua = leak * 1e6
let ibat_leak_max_ua = leak_max * 1e6
echo "ibat_leak_ua = $&ibat_leak_ua"
echo "ibat_leak_max_ua = $&ibat_leak_max_ua"
echo "vh_v = $&vh_min"
rusage totalcputime
.endc
.end
