.subckt rcp_clkgen clk ready decided smp_sync full phase park clk_ld vdd vss

* clock input
xbufclk clk vss vss vdd vdd clkin sky130_fd_sc_hd__clkbuf_2

* pump enable
xnorwin smp_sync full vss vss vdd vdd idle_n sky130_fd_sc_hd__nor2_1
xanden ready decided idle_n vss vss vdd vdd enable sky130_fd_sc_hd__and3_1

* glitch-free gate, enable taken while clk is low
xlatch enable clkin vss vss vdd vdd run sky130_fd_sc_hd__dlxtn_1
xgate clkin run vss vss vdd vdd phase_raw sky130_fd_sc_hd__and2_1
xinvpark run vss vss vdd vdd park_raw sky130_fd_sc_hd__inv_1

* four cell loads, a level-shifter input each
xbufphase phase_raw vss vss vdd vdd phase sky130_fd_sc_hd__clkbuf_4
xbufpark park_raw vss vss vdd vdd park sky130_fd_sc_hd__buf_2

* charge-stop strobe on every rising edge
xbufld clkin vss vss vdd vdd clk_ld sky130_fd_sc_hd__clkbuf_1

* wire estimate, phase to four cells
cwphase phase vss 40f
.ends rcp_clkgen
