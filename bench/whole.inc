* supply, 1 us ramp from 0 with the battery already on
vvdd vdd_src 0 pwl(0 0 0.2u 0 1.2u {vdd})
rvdd vdd_src vdd 1

* solar array: Isc with a diode set for Voc/(N Vt) = 20 at any die temperature
.model darray d is={isc*exp(-20)} n={voc/(20*0.025865)}
iarr 0 arr {isc}
darr arr 0 darray temp=27
varr arr vsa 0
cin vsa 0 470p

* battery: open-circuit voltage behind 1 Ohm, 100 nF at the pin, Kelvin sense
vbatoc batoc 0 4.2
rbat vbat batoc 1
cbat vbat 0 100n
vsense vbat vbsns 0

* reference through its source impedance
vrefsrc refsrc 0 1.2
rref refsrc vref 1k

* clocks through kit buffers, 1 ns edges
vclk clksrc 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
xbufclk clksrc 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
vsmp smpsrc 0 pwl(0 0 5.5u 0 5.501u {vdd} 15.5u {vdd} 15.501u 0)
xbufsmp smpsrc 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2

.include $ROOT/bench/trim_cosim.inc

* device under test
.include $ROOT/design/rcp_pump.spice
.include $ROOT/design/rcp_ctrl.spice
.include $ROOT/design/rcp_top.spice
xtop vsa vbat vbsns vref vdd 0 clk smp ready mode1 mode0 full
+ trim_ready cal rst_n cmp_hi cmp_lo cmp_ld
+ c_hi4 c_hi3 c_hi2 c_hi1 c_hi0 c_lo4 c_lo3 c_lo2 c_lo1 c_lo0 c_ld4 c_ld3 c_ld2 c_ld1 c_ld0 rcp_top

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vsa vbat mode1 mode0 xtop.xctrl.decided vvdd#branch vbatoc#branch varr#branch vsense#branch
tran 2n 46u 0 5n
wrdata whole.txt v(xtop.xctrl.decided) v(mode1) v(mode0) v(vsa) v(vbat) i(vbatoc) i(varr) i(vvdd) i(vsense)
.endc
