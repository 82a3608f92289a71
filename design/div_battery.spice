* battery sense divider
.subckt div_battery vbsns t66 t44 tld vss

* 0.8 of the string, four pieces
xrt1 vbsns rt1 vss sky130_fd_pr__res_xhigh_po_1p41 l=2900 $ 58 um per 0.4% of the ratio
xrt2 rt1 rt2 vss sky130_fd_pr__res_xhigh_po_1p41 l=2900
xrt3 rt2 rt3 vss sky130_fd_pr__res_xhigh_po_1p41 l=2900
xrt4 rt3 tld vss sky130_fd_pr__res_xhigh_po_1p41 l=2900

* 0.068
xra1 tld ra vss sky130_fd_pr__res_xhigh_po_1p41 l=493
xra2 ra t66 vss sky130_fd_pr__res_xhigh_po_1p41 l=493

* 0.044
xrb1 t66 rb vss sky130_fd_pr__res_xhigh_po_1p41 l=319
xrb2 rb t44 vss sky130_fd_pr__res_xhigh_po_1p41 l=319

* 0.088
xrc1 t44 rc vss sky130_fd_pr__res_xhigh_po_1p41 l=638
xrc2 rc vss vss sky130_fd_pr__res_xhigh_po_1p41 l=638
.ends
