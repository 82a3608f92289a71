.subckt div_ref vref tref vss
xr1 vref tref vss sky130_fd_pr__res_xhigh_po_0p35 l=100
xr2 tref vss vss sky130_fd_pr__res_xhigh_po_0p35 l=200
.ends
