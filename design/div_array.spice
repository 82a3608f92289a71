* array divider, k times 0.2
.subckt div_array vsa vk vss
xrt1 vsa rt vss sky130_fd_pr__res_xhigh_po_0p35 l=575 $ 21 to 4, about 10 MOhm in all
xrt2 rt vk vss sky130_fd_pr__res_xhigh_po_0p35 l=575
xrb1 vk rb vss sky130_fd_pr__res_xhigh_po_0p35 l=109.5
xrb2 rb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=109.5
.ends
