* supply, 1 us ramp from 0 with the battery already on
vvdd vdd_src 0 pwl(0 0 0.2u 0 1.2u {vdd})
rvdd vdd_src vdd 1

* battery: open-circuit voltage behind 1 Ohm, 100 nF at the pin, Kelvin sense
vbatoc batoc 0 {vbat_v}
rbat vbat batoc 1
cbat vbat 0 100n
vsense vbat vbsns 0
vpin vbat vbat_ip 0

* reference through its source impedance
vrefsrc refsrc 0 1.2
rref refsrc vref 1k

* clocks through kit buffers, 1 ns edges
vclk clksrc 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
xbufclk clksrc 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
xbufsmp smpsrc 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2

.include $ROOT/bench/trim_cosim.inc

* device under test
.option klu
.include $ROOT/design/rcp_pump.spice
.include $ROOT/design/rcp_ctrl.spice
.include $ROOT/design/rcp_top.spice
xtop vsa vbat_ip vbsns vref vdd 0 clk smp ready mode1 mode0 full
+ trim_ready cal rst_n cmp_hi cmp_lo cmp_ld
+ c_hi4 c_hi3 c_hi2 c_hi1 c_hi0 c_lo4 c_lo3 c_lo2 c_lo1 c_lo0 c_ld4 c_ld3 c_ld2 c_ld1 c_ld0 rcp_top
