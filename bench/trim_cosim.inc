* start-up trim, rtl/rcp_trim.sv co-simulated under Icarus
atin [rst_n clk cmp_hi cmp_lo cmp_ld] [d_rst d_clk d_hi d_lo d_ld] tobits
atrim [d_rst d_clk d_hi d_lo d_ld] [q_rdy q_cal qh4 qh3 qh2 qh1 qh0 ql4 ql3 ql2 ql1 ql0 qd4 qd3 qd2 qd1 qd0] trimlogic
atout [q_rdy q_cal qh4 qh3 qh2 qh1 qh0 ql4 ql3 ql2 ql1 ql0 qd4 qd3 qd2 qd1 qd0]
+ [l_rdy l_cal lh4 lh3 lh2 lh1 lh0 ll4 ll3 ll2 ll1 ll0 ld4 ld3 ld2 ld1 ld0] tolevels
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2}
.model tolevels dac_bridge out_low=0 out_high={vdd}
.model trimlogic d_cosim simulation="ivlng" sim_args=["$ROOT/build/trim/rcp_trim.vvp"]

* kit buffers on every logic output
xbrdy l_rdy 0 0 vdd vdd trim_ready sky130_fd_sc_hd__buf_1
xbcal l_cal 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xbh4 lh4 0 0 vdd vdd c_hi4 sky130_fd_sc_hd__buf_1
xbh3 lh3 0 0 vdd vdd c_hi3 sky130_fd_sc_hd__buf_1
xbh2 lh2 0 0 vdd vdd c_hi2 sky130_fd_sc_hd__buf_1
xbh1 lh1 0 0 vdd vdd c_hi1 sky130_fd_sc_hd__buf_1
xbh0 lh0 0 0 vdd vdd c_hi0 sky130_fd_sc_hd__buf_1
xbl4 ll4 0 0 vdd vdd c_lo4 sky130_fd_sc_hd__buf_1
xbl3 ll3 0 0 vdd vdd c_lo3 sky130_fd_sc_hd__buf_1
xbl2 ll2 0 0 vdd vdd c_lo2 sky130_fd_sc_hd__buf_1
xbl1 ll1 0 0 vdd vdd c_lo1 sky130_fd_sc_hd__buf_1
xbl0 ll0 0 0 vdd vdd c_lo0 sky130_fd_sc_hd__buf_1
xbd4 ld4 0 0 vdd vdd c_ld4 sky130_fd_sc_hd__buf_1
xbd3 ld3 0 0 vdd vdd c_ld3 sky130_fd_sc_hd__buf_1
xbd2 ld2 0 0 vdd vdd c_ld2 sky130_fd_sc_hd__buf_1
xbd1 ld1 0 0 vdd vdd c_ld1 sky130_fd_sc_hd__buf_1
xbd0 ld0 0 0 vdd vdd c_ld0 sky130_fd_sc_hd__buf_1
