* beta-multiplier current reference
.subckt rcp_bias vdd vss nbias pbias

* core
xmn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the nbias unit
xmn2a pbias nbias ns vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units, k = 4
xmn2b pbias nbias ns vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2c pbias nbias ns vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2d pbias nbias ns vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the pbias unit
xmp2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 ns nr vss sky130_fd_pr__res_xhigh_po_0p35 l=16.1 $ 250 nA at tt, two halves
xr2 nr vss vss sky130_fd_pr__res_xhigh_po_0p35 l=16.1

* start-up
xmpu1 su nbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, about 20 nA once running
xmpu2 st nbias su vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsd st nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns the pull-up when nbias is up
xmsu pbias st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* line decoupling
xcn nbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, bottom plate on the rail
xcp pbias vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cbp vdd vss 20f $ bottom-plate estimate
cwn nbias vss 30f $ wire estimate
cwp pbias vss 30f $ wire estimate
.ends
