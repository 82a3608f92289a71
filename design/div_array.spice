* array divider: vk = k times 0.2 of vsa for the sample-and-hold, and the live-check taps a5, a3 and
* a2 at 0.088 G / 1.04 of vsa, each of which meets t44 = 0.088 vbsns where G vsa = 1.04 vbat
.subckt div_array vsa a5 a3 a2 vk vss
xrt1 vsa rt vss sky130_fd_pr__res_xhigh_po_0p35 l=394.9 $ 1369 um in all, about 10 MOhm, as without the taps
xrt2 rt a5 vss sky130_fd_pr__res_xhigh_po_0p35 l=394.9
xra5 a5 a3 vss sky130_fd_pr__res_xhigh_po_0p35 l=231.7 $ a5 at 579.2 um from vss, 0.4231 for G = 5
xra3 a3 a2 vss sky130_fd_pr__res_xhigh_po_0p35 l=115.8 $ a3 at 347.5 um, 0.2538 for G = 3
xra2 a2 vk vss sky130_fd_pr__res_xhigh_po_0p35 l=12.7 $ a2 at 231.7 um, 0.1692 for G = 2
xrb1 vk rb vss sky130_fd_pr__res_xhigh_po_0p35 l=109.5 $ vk at 219 um, 0.16
xrb2 rb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=109.5
.ends
