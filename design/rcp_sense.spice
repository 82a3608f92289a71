* battery sense pull-up
.subckt rcp_sense vbat vbsns vss

* 20 kOhm against the 20.6 MOhm string: with vbsns open the stop moves up by 0.1%, and with
* vbsns on the battery it carries only the drop of the sense wire
xrpu vbat vbsns vss sky130_fd_pr__res_xhigh_po_1p41 l=14
.ends
