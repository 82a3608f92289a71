* kit cells between the analog blocks and the sequencing logic, the same around the co-simulated
* RTL and around its routed netlist

* inputs, each a gate load on its analog source
xlirst rst_n 0 0 vdd vdd li_rst sky130_fd_sc_hd__buf_1
xliclk clk 0 0 vdd vdd li_clk sky130_fd_sc_hd__clkbuf_1
xlismp smp 0 0 vdd vdd li_smp sky130_fd_sc_hd__buf_1
xlihi cmp_hi 0 0 vdd vdd li_hi sky130_fd_sc_hd__buf_1
xlilo cmp_lo 0 0 vdd vdd li_lo sky130_fd_sc_hd__buf_1
xlild cmp_ld 0 0 vdd vdd li_ld sky130_fd_sc_hd__buf_1

* flags to the output pins
xbrdy q_ready 0 0 vdd vdd trim_ready sky130_fd_sc_hd__buf_1
xbdec q_decided 0 0 vdd vdd decided sky130_fd_sc_hd__buf_1
xbm1 q_mode1 0 0 vdd vdd mode1_l sky130_fd_sc_hd__buf_1
xbm0 q_mode0 0 0 vdd vdd mode0_l sky130_fd_sc_hd__buf_1

* input select of three comparators, their trim codes and clocks
xbcal q_cal 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xbh4 q_hi4 0 0 vdd vdd c_hi4 sky130_fd_sc_hd__buf_1
xbh3 q_hi3 0 0 vdd vdd c_hi3 sky130_fd_sc_hd__buf_1
xbh2 q_hi2 0 0 vdd vdd c_hi2 sky130_fd_sc_hd__buf_1
xbh1 q_hi1 0 0 vdd vdd c_hi1 sky130_fd_sc_hd__buf_1
xbh0 q_hi0 0 0 vdd vdd c_hi0 sky130_fd_sc_hd__buf_1
xbl4 q_lo4 0 0 vdd vdd c_lo4 sky130_fd_sc_hd__buf_1
xbl3 q_lo3 0 0 vdd vdd c_lo3 sky130_fd_sc_hd__buf_1
xbl2 q_lo2 0 0 vdd vdd c_lo2 sky130_fd_sc_hd__buf_1
xbl1 q_lo1 0 0 vdd vdd c_lo1 sky130_fd_sc_hd__buf_1
xbl0 q_lo0 0 0 vdd vdd c_lo0 sky130_fd_sc_hd__buf_1
xbd4 q_ld4 0 0 vdd vdd c_ld4 sky130_fd_sc_hd__buf_1
xbd3 q_ld3 0 0 vdd vdd c_ld3 sky130_fd_sc_hd__buf_1
xbd2 q_ld2 0 0 vdd vdd c_ld2 sky130_fd_sc_hd__buf_1
xbd1 q_ld1 0 0 vdd vdd c_ld1 sky130_fd_sc_hd__buf_1
xbd0 q_ld0 0 0 vdd vdd c_ld0 sky130_fd_sc_hd__buf_1
xbcm q_clk_mode 0 0 vdd vdd clk_mode sky130_fd_sc_hd__clkbuf_1
xbcl q_clk_ld 0 0 vdd vdd clk_ld sky130_fd_sc_hd__clkbuf_1

* pump clock and park to four cells, with their wires
xbphase q_phase 0 0 vdd vdd phase sky130_fd_sc_hd__clkbuf_4
xbpark q_park 0 0 vdd vdd park sky130_fd_sc_hd__buf_2
cwphase phase 0 40f
cwpark park 0 40f

* switch enables, one cell each
xbin0 q_in0 0 0 vdd vdd en_in0 sky130_fd_sc_hd__buf_1
xbin1 q_in1 0 0 vdd vdd en_in1 sky130_fd_sc_hd__buf_1
xbin2 q_in2 0 0 vdd vdd en_in2 sky130_fd_sc_hd__buf_1
xbin3 q_in3 0 0 vdd vdd en_in3 sky130_fd_sc_hd__buf_1
xbser0 q_ser0 0 0 vdd vdd en_ser0 sky130_fd_sc_hd__buf_1
xbser1 q_ser1 0 0 vdd vdd en_ser1 sky130_fd_sc_hd__buf_1
xbser2 q_ser2 0 0 vdd vdd en_ser2 sky130_fd_sc_hd__buf_1
xbser3 q_ser3 0 0 vdd vdd en_ser3 sky130_fd_sc_hd__buf_1
xbout0 q_out0 0 0 vdd vdd en_out0 sky130_fd_sc_hd__buf_1
xbout1 q_out1 0 0 vdd vdd en_out1 sky130_fd_sc_hd__buf_1
xbout2 q_out2 0 0 vdd vdd en_out2 sky130_fd_sc_hd__buf_1
xbout3 q_out3 0 0 vdd vdd en_out3 sky130_fd_sc_hd__buf_1
