.subckt rcp_top vsa vbat vbsns vref vdd vss smp ready mode1 mode0 full
+ rst_n cmp_hi cmp_lo cmp_ld trim_ready cal clk_mode clk_ld phase park mode1_l mode0_l
+ c_hi4 c_hi3 c_hi2 c_hi1 c_hi0 c_lo4 c_lo3 c_lo2 c_lo1 c_lo0 c_ld4 c_ld3 c_ld2 c_ld1 c_ld0
+ en_in0 en_in1 en_in2 en_in3 en_ser0 en_ser1 en_ser2 en_ser3 en_out0 en_out1 en_out2 en_out3

* analog part of the controller; the sequencing logic (rtl/rcp_logic.sv) sits on the ports
xctrl vsa vbsns vref smp clk_mode clk_ld cal park mode1_l mode0_l
+ c_hi4 c_hi3 c_hi2 c_hi1 c_hi0 c_lo4 c_lo3 c_lo2 c_lo1 c_lo0 c_ld4 c_ld3 c_ld2 c_ld1 c_ld0
+ cmp_hi cmp_lo cmp_ld rst_n vdd vss rcp_ctrl

* an open vbsns follows vbat, so that the charge still stops
xsense vbat vbsns vss rcp_sense

xpump vsa vbat phase park en_in0 en_in1 en_in2 en_in3 en_ser0 en_ser1 en_ser2 en_ser3
+ en_out0 en_out1 en_out2 en_out3 rst_n vdd vss rcp_pump

* output buffers
xbufready trim_ready vss vss vdd vdd ready sky130_fd_sc_hd__buf_2
xbufm1 mode1_l vss vss vdd vdd mode1 sky130_fd_sc_hd__buf_2
xbufm0 mode0_l vss vss vdd vdd mode0 sky130_fd_sc_hd__buf_2
xbuffull cmp_ld vss vss vdd vdd full sky130_fd_sc_hd__buf_2
.ends rcp_top
