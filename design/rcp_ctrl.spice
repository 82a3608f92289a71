.subckt rcp_ctrl vsa vbsns vref smp clk_mode clk_ld cal
+ c_hi4 c_hi3 c_hi2 c_hi1 c_hi0 c_lo4 c_lo3 c_lo2 c_lo1 c_lo0 c_ld4 c_ld3 c_ld2 c_ld1 c_ld0
+ cmp_hi cmp_lo full rst_n vdd vss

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
.ends rcp_ctrl
