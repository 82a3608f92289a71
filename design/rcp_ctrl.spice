.subckt rcp_ctrl vsa vbsns vref clk smp trim_ready cal
+ c_hi4 c_hi3 c_hi2 c_hi1 c_hi0 c_lo4 c_lo3 c_lo2 c_lo1 c_lo0 c_ld4 c_ld3 c_ld2 c_ld1 c_ld0
+ cmp_hi cmp_lo full rst_n mode1 mode0 phase park
+ en_in0 en_in1 en_in2 en_in3 en_ser0 en_ser1 en_ser2 en_ser3 en_out0 en_out1 en_out2 en_out3 vdd vss

* bias and reset
xbias vdd vss nbias pbias rcp_bias
xpor vdd vss nbias rst_n rcp_por

* dividers
xdivarr vsa vk vss div_array
xdivbat vbsns t66 t44 tld vss div_battery
xdivref vref tref vss div_ref

* sample and hold of k.Voc
xsh vk smp vkh nbias pbias vdd vss rcp_sh

* mode and charge-stop comparators
xcmphi vkh t66 clk_mode cal c_hi4 c_hi3 c_hi2 c_hi1 c_hi0 cmp_hi nbias pbias vdd vss rcp_cmp
xcmplo vkh t44 clk_mode cal c_lo4 c_lo3 c_lo2 c_lo1 c_lo0 cmp_lo nbias pbias vdd vss rcp_cmp
xcmpld tld tref clk_ld cal c_ld4 c_ld3 c_ld2 c_ld1 c_ld0 full nbias pbias vdd vss rcp_cmp

* logic
xbufrdy trim_ready vss vss vdd vdd ready sky130_fd_sc_hd__buf_1
xdecode clk smp ready rst_n cmp_hi cmp_lo full halt decided mode1 mode0 clk_mode
+ en_in0 en_in1 en_in2 en_in3 en_ser0 en_ser1 en_ser2 en_ser3 en_out0 en_out1 en_out2 en_out3 vdd vss rcp_decode
xclkgen clk ready rst_n decided halt phase park clk_ld vdd vss rcp_clkgen
.ends rcp_ctrl
