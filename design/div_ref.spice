* reference divider
.subckt div_ref vref tref vss

* 0.297, two pieces
xrt1 vref rt vss sky130_fd_pr__res_xhigh_po_1p41 l=925.5 $ length set by simulation to centre the charge stop
xrt2 rt tref vss sky130_fd_pr__res_xhigh_po_1p41 l=925.5

* 0.703, four pieces
xrb1 tref rb1 vss sky130_fd_pr__res_xhigh_po_1p41 l=1100
xrb2 rb1 rb2 vss sky130_fd_pr__res_xhigh_po_1p41 l=1100
xrb3 rb2 rb3 vss sky130_fd_pr__res_xhigh_po_1p41 l=1100
xrb4 rb3 vss vss sky130_fd_pr__res_xhigh_po_1p41 l=1100
.ends
