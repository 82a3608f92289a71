* unity-gain buffer
.subckt rcp_buf inp out nbias pbias vdd vss
xamp inp out out nbias pbias vdd vss rcp_ota
.ends

* two-stage amplifier, open loop for the stability bench
.subckt rcp_ota inp inn out nbias pbias vdd vss

* tail, one unit
xmt tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 250 nA

* input pair and mirror
xmp1 x1 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low vt for inputs up to 0.7 V at ss
xmp2 o1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1 x1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low vt keeps the pair saturated at 0.2 V in
xmn2 o1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage, five units
xmo out o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ten times the mirror for 1.25 uA
xml1 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml3 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml4 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml5 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* miller compensation
xrz o1 oz vss sky130_fd_pr__res_xhigh_po_0p35 l=6 $ zero nulling, about 1.5/gm of the output stage
xcc oz out sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ bottom plate on the output
cbc out vss 30f $ bottom-plate estimate
.ends
