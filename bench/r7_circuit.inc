* R7: charge_stop's circuit without its logic. Both runs of bench/r7_trim_temp.py include this file
* unchanged, so that a mismatch sample draws the same devices in both; the trim run adds the
* co-simulated logic on l_rdy, l_cal and l4..l0, the measurement run holds them with sources.

* supply and bias
vvdd vdd_src 0 pwl(0 0 1u {vdd})
rvdd vdd_src vdd 1
xbias vdd 0 nbias pbias rcp_bias
xpor vdd 0 nbias rst_n rcp_por

* battery behind 1 Ohm, sensed at the pin
vbat bat_src 0 dc 4.22
rbat bat_src vbat 1
cbat vbat 0 100n

* reference through 1 kOhm
vref ref_src 0 1.2
rref ref_src vref 1k

* clock, 5 MHz, stopped while the divider settles
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_1

* dividers and the charge-stop comparator
xdivbat vbat t66 t44 tld 0 div_battery
xdivref vref tref 0 div_ref
xcmpld tld tref clk cal c4 c3 c2 c1 c0 full nbias pbias vdd 0 rcp_cmp

* kit buffers on every logic output
xbrdy l_rdy 0 0 vdd vdd ready sky130_fd_sc_hd__buf_1
xbcal l_cal 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1
xb4 l4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_1
xb3 l3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_1
xb2 l2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_1
xb1 l1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_1
xb0 l0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_1
