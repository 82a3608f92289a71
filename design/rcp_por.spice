* power-on reset
.subckt rcp_por vdd vss nbias rst_n

* reference branch
xmr1 z nbias rm vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units in series, about 125 nA
xmr2 rm nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz z z vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low vt, works down to about 1 V

* supply sense
xrt1 vdd rt1 vss sky130_fd_pr__res_xhigh_po_0p35 l=600 $ divider sets the trip near 1.5 V
xrt2 rt1 g vss sky130_fd_pr__res_xhigh_po_0p35 l=600
xrb1 g rb1 vss sky130_fd_pr__res_xhigh_po_0p35 l=380
xrb2 rb1 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=380
xmg a g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma1 am z vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the reference, two in series
xma2 a z am vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* release delay
xmc c z vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd c a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcd c vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ release 0.5 us (tt) to 1.7 us (ss_cold) after the ramp; 12 um let ss_cold release inside the first window

* output
xmo1 cb c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, slow input edge
xmo2 cb c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ low vt, holds rst_n low on a slow ramp
xbo cb vss vss vdd vdd rst_n sky130_fd_sc_hd__inv_2
.ends
