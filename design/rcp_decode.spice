.subckt rcp_decode clk smp ready rst_n cmp_hi cmp_lo full halt decided mode1 mode0 clk_mode
+ en_in0 en_in1 en_in2 en_in3 en_ser0 en_ser1 en_ser2 en_ser3 en_out0 en_out1 en_out2 en_out3 vdd vss

xbufclk clk vss vss vdd vdd clkin sky130_fd_sc_hd__clkbuf_2

* window synchroniser
xsync1 clkin smp rst_n vss vss vdd vdd s1 sky130_fd_sc_hd__dfrtp_1
xsync2 clkin s1 rst_n vss vss vdd vdd s2 sky130_fd_sc_hd__dfrtp_1

* charge stop: full is taken on the falling edge, half a period after the comparator's strobe so
* that a slow regeneration near the threshold has settled, and only once the trim is ready; it
* sets stop on the next rising edge, and stop lasts until the next window clears it, so the pump
* stops at most once a window instead of stopping and restarting every few clocks
xfullq clkin full rst_n vss vss vdd vdd fullq sky130_fd_sc_hd__dfrtn_1
xfullr fullq ready vss vss vdd vdd fullr sky130_fd_sc_hd__and2_1
xstopor stop fullr vss vss vdd vdd stop_set sky130_fd_sc_hd__or2_1
xstopd s1 stop_set vss vss vdd vdd stop_d sky130_fd_sc_hd__and2b_1
xstop clkin stop_d rst_n vss vss vdd vdd stop sky130_fd_sc_hd__dfrtp_1

* halt: the window or the stop; both park the clock and turn the switches off by the same path
xhalt s1 stop vss vss vdd vdd halt_raw sky130_fd_sc_hd__or2_1
xbufhalt halt_raw vss vss vdd vdd halt sky130_fd_sc_hd__buf_1
xinvhalt halt_raw vss vss vdd vdd halt_n sky130_fd_sc_hd__inv_1
xhalt2 clkin halt_raw rst_n vss vss vdd vdd halt2 sky130_fd_sc_hd__dfrtp_1

* one strobe at the end of a window, only after trim
xfall s1 s2 vss vss vdd vdd fall sky130_fd_sc_hd__and2b_1
xstrobe fall ready vss vss vdd vdd strobe sky130_fd_sc_hd__and2_1

* comparators run on clk during trim, then once a window
xmuxclk clkin strobe ready vss vss vdd vdd clk_mode_raw sky130_fd_sc_hd__mux2_1
xbufcmp clk_mode_raw vss vss vdd vdd clk_mode sky130_fd_sc_hd__clkbuf_1

* mode registers, loaded one clk after the strobe through a clock gate, so that no other edge
* reaches them; the gate's enable is the strobe taken on the falling clk edge, so that it changes
* half a period from either rising edge instead of a clock-to-output delay after the one it must
* not pass
xenm clkin strobe rst_n vss vss vdd vdd en_reg sky130_fd_sc_hd__dfrtn_1
xgatem clkin en_reg vss vss vdd vdd clk_reg sky130_fd_sc_hd__dlclkp_1
xreghi clk_reg cmp_hi rst_n vss vss vdd vdd m1 sky130_fd_sc_hd__dfrtp_1
xreglo clk_reg cmp_lo rst_n vss vss vdd vdd m0 sky130_fd_sc_hd__dfrtp_1

* decided is set one clk after the mode registers and cleared one clk after halt rises (the
* window synchronised, or the stop), through a clock gate that passes only those edges, so that
* enables only ever turn on from all-off and never see the registers change; rise is one period
* long from halt's first edge, and the gate's enable is again taken on the falling edge
xregstb clkin strobe rst_n vss vss vdd vdd strobe_late sky130_fd_sc_hd__dfrtp_1
xrise halt2 halt_raw vss vss vdd vdd rise sky130_fd_sc_hd__and2b_1
xdecev strobe_late rise vss vss vdd vdd dec_event sky130_fd_sc_hd__or2_1
xend clkin dec_event rst_n vss vss vdd vdd en_dec sky130_fd_sc_hd__dfrtn_1
xgated clkin en_dec vss vss vdd vdd clk_dec sky130_fd_sc_hd__dlclkp_1
xregdec clk_dec halt_n rst_n vss vss vdd vdd d sky130_fd_sc_hd__dfrtp_1

* mode table
xgatea d m1 vss vss vdd vdd a sky130_fd_sc_hd__and2_1
xormode m1 m0 vss vss vdd vdd m1or0 sky130_fd_sc_hd__or2_1
xgateb d m1or0 vss vss vdd vdd b sky130_fd_sc_hd__and2_1
xgatec m1 d vss vss vdd vdd c sky130_fd_sc_hd__and2b_1
xgatee m1or0 d vss vss vdd vdd e sky130_fd_sc_hd__and2b_1

* enables
xin0 d vss vss vdd vdd en_in0 sky130_fd_sc_hd__buf_1
xin1 a vss vss vdd vdd en_in1 sky130_fd_sc_hd__buf_1
xin2 b vss vss vdd vdd en_in2 sky130_fd_sc_hd__buf_1
xin3 a vss vss vdd vdd en_in3 sky130_fd_sc_hd__buf_1
xser0 d vss vss vdd vdd en_ser0 sky130_fd_sc_hd__buf_1
xser1 c vss vss vdd vdd en_ser1 sky130_fd_sc_hd__buf_1
xser2 e vss vss vdd vdd en_ser2 sky130_fd_sc_hd__buf_1
xser3 c vss vss vdd vdd en_ser3 sky130_fd_sc_hd__buf_1
xout0 a vss vss vdd vdd en_out0 sky130_fd_sc_hd__buf_1
xout1 b vss vss vdd vdd en_out1 sky130_fd_sc_hd__buf_1
xout2 a vss vss vdd vdd en_out2 sky130_fd_sc_hd__buf_1
xout3 d vss vss vdd vdd en_out3 sky130_fd_sc_hd__buf_1

* flags out
xbufdec d vss vss vdd vdd decided sky130_fd_sc_hd__buf_1
xbufm1 m1 vss vss vdd vdd mode1 sky130_fd_sc_hd__buf_1
xbufm0 m0 vss vss vdd vdd mode0 sky130_fd_sc_hd__buf_1
.ends rcp_decode
