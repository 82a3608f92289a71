* supply, 1 us ramp from 0 with the battery already on; a deck that sets vdd_off and vdd_on after
* this file drops it in 10 ns and brings it back in 1 us
.param vdd_off=1 vdd_on=2
vvdd vdd_src 0 pwl(0 0 0.2u 0 1.2u {vdd} {vdd_off} {vdd} {vdd_off+10n} 0 {vdd_on} 0 {vdd_on+1u} {vdd})
rvdd vdd_src vdd 1

* battery: open-circuit voltage behind 1 Ohm, 100 nF at the pin, Kelvin sense. A deck that sets
* ramp_t0, ramp_period and ramp_dv after this file raises it by ramp_dv seven times, in 100 ns, at
* ramp_t0 and every ramp_period after (bench/d5_ramp.sp); by default the steps lie past every run.
.param ramp_t0=1 ramp_period=1 ramp_dv=0
vbatoc batoc 0 pwl(0 {vbat_v} {ramp_t0} {vbat_v} {ramp_t0+100n} {vbat_v+ramp_dv}
+ {ramp_t0+ramp_period} {vbat_v+ramp_dv} {ramp_t0+ramp_period+100n} {vbat_v+2*ramp_dv}
+ {ramp_t0+2*ramp_period} {vbat_v+2*ramp_dv} {ramp_t0+2*ramp_period+100n} {vbat_v+3*ramp_dv}
+ {ramp_t0+3*ramp_period} {vbat_v+3*ramp_dv} {ramp_t0+3*ramp_period+100n} {vbat_v+4*ramp_dv}
+ {ramp_t0+4*ramp_period} {vbat_v+4*ramp_dv} {ramp_t0+4*ramp_period+100n} {vbat_v+5*ramp_dv}
+ {ramp_t0+5*ramp_period} {vbat_v+5*ramp_dv} {ramp_t0+5*ramp_period+100n} {vbat_v+6*ramp_dv}
+ {ramp_t0+6*ramp_period} {vbat_v+6*ramp_dv} {ramp_t0+6*ramp_period+100n} {vbat_v+7*ramp_dv})
rbat vbat batoc 1
cbat vbat 0 100n
vsense vbat vbsns 0
vpin vbat vbat_ip 0

* reference through its source impedance
vrefsrc refsrc 0 1.2
rref refsrc vref 1k

* clocks through kit buffers, 1 ns edges
vclk clksrc 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
xbufclk clksrc 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
xbufsmp smpsrc 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2

.include $ROOT/bench/logic_io.inc

* device under test
.option klu
* The truncation-error test keeps its default charge floor (chgtol 1e-14 C): 1e-13 kept the figures
* within 0.1% but let a mode register flip with its clock held low, and 1e-12 and 1e-11 moved the
* charge-stop trim code (doc/notes.rst, "Tolerances with the trim co-simulated")

* Divider taps start at their ratios of the battery and the reference, and the nodes on the dark
* array and the absent vdd at 0; without a guess the first Newton steps of res_xhigh_po overflow,
* which voids the run even where the solution is found.
.nodeset v(xtop.xctrl.xdivbat.rt1)={0.8*vbat_v} v(xtop.xctrl.xdivbat.rt2)={0.6*vbat_v}
.nodeset v(xtop.xctrl.xdivbat.rt3)={0.4*vbat_v} v(xtop.xctrl.tld)={0.2*vbat_v}
.nodeset v(xtop.xctrl.xdivbat.ra)={0.166*vbat_v} v(xtop.xctrl.t66)={0.132*vbat_v}
.nodeset v(xtop.xctrl.xdivbat.rb)={0.110*vbat_v} v(xtop.xctrl.t44)={0.088*vbat_v}
.nodeset v(xtop.xctrl.xdivbat.rc)={0.044*vbat_v}
.nodeset v(xtop.xctrl.xdivref.rt)=1.022 v(xtop.xctrl.tref)=0.845 v(xtop.xctrl.xdivref.rb1)=0.633
.nodeset v(xtop.xctrl.xdivref.rb2)=0.422 v(xtop.xctrl.xdivref.rb3)=0.211
.nodeset v(xtop.xctrl.xdivarr.rt)=0 v(xtop.xctrl.vk)=0 v(xtop.xctrl.xdivarr.rb)=0
.nodeset v(xtop.xctrl.a5)=0 v(xtop.xctrl.a3)=0 v(xtop.xctrl.a2)=0
.nodeset v(xtop.xctrl.xbias.ns)=0 v(xtop.xctrl.xbias.nr)=0
.nodeset v(xtop.xctrl.xpor.rt1)=0 v(xtop.xctrl.xpor.g)=0 v(xtop.xctrl.xpor.rb1)=0
.nodeset v(xtop.xctrl.xsh.xa1.xamp.o1)=0 v(xtop.xctrl.xsh.xa1.xamp.oz)=0
.nodeset v(xtop.xctrl.xsh.xa2.xamp.o1)=0 v(xtop.xctrl.xsh.xa2.xamp.oz)=0
.include $ROOT/design/rcp_pump.spice
.include $ROOT/design/rcp_ctrl.spice
.include $ROOT/design/rcp_top.spice
xtop vsa vbat_ip vbsns vref vdd 0 smp ready mode1 mode0 full
+ rst_n cmp_hi cmp_lo cmp_ld trim_ready cal clk_mode clk_ld phase park mode1_l mode0_l
+ c_hi4 c_hi3 c_hi2 c_hi1 c_hi0 c_lo4 c_lo3 c_lo2 c_lo1 c_lo0 c_ld4 c_ld3 c_ld2 c_ld1 c_ld0
+ en_in0 en_in1 en_in2 en_in3 en_ser0 en_ser1 en_ser2 en_ser3 en_out0 en_out1 en_out2 en_out3 rcp_top
