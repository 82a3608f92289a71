.subckt pair in out g vss

xm1 out g in vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 ad=2.9 as=2.9 pd=22 ps=22 $ three fingers
xm2 vss g in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1 out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends
