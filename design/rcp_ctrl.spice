.subckt rcp_ctrl vsa vbsns vref smp clk_mode clk_ld cal park mode1 mode0
+ c_hi4 c_hi3 c_hi2 c_hi1 c_hi0 c_lo4 c_lo3 c_lo2 c_lo1 c_lo0 c_ld4 c_ld3 c_ld2 c_ld1 c_ld0
+ cmp_hi cmp_lo full rst_n vdd vss

* bias and reset
xbias vdd vss nbias pbias rcp_bias
xpor vdd vss nbias rst_n rcp_por

* dividers
xdivarr vsa a5 a3 a2 vk vss div_array
xdivbat vbsns t66 t44 tld vss div_battery
xdivref vref tref vss div_ref

* sample and hold of k.Voc
xsh vk smp vkh nbias pbias vdd vss rcp_sh

* Input of the low comparator: the held k.Voc while the pump is parked, and while it runs the
* array tap of the chosen gain, which crosses t44 where G vsa = 1.04 vbat (the live check). Minimum
* transmission gates, since every node here is a divider tap or a buffer output without DC load.
xipk parkb park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipp parkb park vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xim1n mode1b mode1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xim1p mode1b mode1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xim0n mode0b mode0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xim0p mode0b mode0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* serial (G = 5): neither mode bit
xt5an a5 mode0b m5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt5ap a5 mode0 m5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt5bn m5 mode1b live vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt5bp m5 mode1 live vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* serial-parallel (G = 3): mode0 alone
xt3an a3 mode0 m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt3ap a3 mode0b m3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt3bn m3 mode1b live vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt3bp m3 mode1 live vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* parallel (G = 2): mode1
xt2n a2 mode1 live vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt2p a2 mode1b live vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the live tap while the pump runs, the held sample while it is parked
xtln live parkb vlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtlp live park vlo vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xthn vkh park vlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xthp vkh parkb vlo vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwlo vlo vss 10f $ wire estimate

* mode and charge-stop comparators; the low one is also the live check
xcmphi vkh t66 clk_mode cal c_hi4 c_hi3 c_hi2 c_hi1 c_hi0 cmp_hi nbias pbias vdd vss rcp_cmp
xcmplo vlo t44 clk_mode cal c_lo4 c_lo3 c_lo2 c_lo1 c_lo0 cmp_lo nbias pbias vdd vss rcp_cmp
xcmpld tld tref clk_ld cal c_ld4 c_ld3 c_ld2 c_ld1 c_ld0 full nbias pbias vdd vss rcp_cmp
.ends rcp_ctrl
