.subckt rcp_clkgen clk ready rst_n decided halt phase park clk_ld vdd vss

* clock input
xbufclk clk vss vss vdd vdd clkin sky130_fd_sc_hd__clkbuf_2

* pump enable
xinvhalt halt vss vss vdd vdd idle_n sky130_fd_sc_hd__inv_1 $ window or charge stop
xanden ready decided idle_n vss vss vdd vdd enable sky130_fd_sc_hd__and3_1

* glitch-free gate, enable taken on the falling clk edge, half a period from the rising edges on
* which ready, decided and halt change; vdd on the reset, since enable is low until
* the trim is ready and the first falling edge clears run
xrun clkin enable vdd vss vss vdd vdd run sky130_fd_sc_hd__dfrtn_1
xgate clkin run vss vss vdd vdd phase_raw sky130_fd_sc_hd__and2_1
xinvpark run vss vss vdd vdd park_raw sky130_fd_sc_hd__inv_1

* four cell loads, a level-shifter input each
xbufphase phase_raw vss vss vdd vdd phase sky130_fd_sc_hd__clkbuf_4
xbufpark park_raw vss vss vdd vdd park sky130_fd_sc_hd__buf_2

* charge-stop strobe: every rising edge during the trim, whose search reads the comparator on each
* step, then one rising edge in 16 (3.2 us) through a ripple divider. The battery moves by
* microvolts in that time, and each regeneration of the latch costs supply charge and couples
* into the divider taps; at every edge it also set most of the simulator's steps.
xdiv0 clkin q0n rst_n vss vss vdd vdd q0 q0n sky130_fd_sc_hd__dfrbp_1
xdiv1 q0n q1n rst_n vss vss vdd vdd q1 q1n sky130_fd_sc_hd__dfrbp_1
xdiv2 q1n q2n rst_n vss vss vdd vdd q2 q2n sky130_fd_sc_hd__dfrbp_1
xdiv3 q2n q3n rst_n vss vss vdd vdd q3 q3n sky130_fd_sc_hd__dfrbp_1
xmuxld clkin q3 ready vss vss vdd vdd clk_ld_raw sky130_fd_sc_hd__mux2_1
xbufld clk_ld_raw vss vss vdd vdd clk_ld sky130_fd_sc_hd__clkbuf_1

* wire estimate, phase to four cells
cwphase phase vss 40f
.ends rcp_clkgen
