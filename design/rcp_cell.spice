.subckt rcp_cell vsa vprev vbat vout phase park en_in en_ser en_out rst_n vdd vss

* flying capacitors of 12 units at the generator's 30 um limit, bottom plate (c1) on the driver
xc1_0 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_1 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_2 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_3 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_4 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_5 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_6 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_7 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_8 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_9 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_10 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_11 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_0 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_1 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_2 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_3 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_4 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_5 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_6 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_7 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_8 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_9 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_10 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_11 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* doubler pair
xmn1 t1 t2 vin vin sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=20 as=20 pd=81 ps=81 $ about 100 ohm at 2.5 V gate drive, limits top-plate undershoot
xmn2 t2 t1 vin vin sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=20 as=20 pd=81 ps=81
xmp1 t1 t2 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 ad=60 as=60 pd=241 ps=241 $ about 80 ohm at 2.5 V, keeps the top plate within 0.5 V of vout
xmp2 t2 t1 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 ad=60 as=60 pd=241 ps=241
* Until release the floating nodes are discharged, so that they start from a defined state.
* The top plates go to vin, inside the pair's p-well, so that a plate that falls later cannot
* pull them below ground.
xmdvin vin hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmdvout vout hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmdt1 t1 hold vin vin sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmdt2 t2 hold vin vin sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
* While parked the top plates stay tied to vin as well, so that a plate that park pulls down
* alone cannot fall below the pair's p-well. Off while pumping, so it adds only its drain.
xmpt1 t1 pa vin vin sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpt2 t2 pa vin vin sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84

* clock level shifter
xmphb phb phase vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnhb phb phase vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpl1 la lab vsa vsa sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ 5 ns rise at vsa 1.3 V, ss
xmpl2 lab la vsa vsa sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xmnl1 la phb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25 $ overpowers mpl1 at vsa 4 V with a 1.71 V gate
xmnl2 lab phase vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25

* park level shifter
xmpkb pkb park vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnkb pkb park vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpk1 pa pab vsa vsa sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmpk2 pab pa vsa vsa sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmnk1 pa pkb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
xmnk2 pab park vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
xmnk3 pab hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13 $ parks from the release latch, with or without vdd

* plate drive, park gating
xmpy1a ny1 lab vsa vsa sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13 $ stacked, 3 um equivalent
xmpy1b y1 pa ny1 vsa sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
xmny1a y1 lab vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xmny1b y1 pa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xmpy2a ny2 la vsa vsa sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
xmpy2b y2 pa ny2 vsa sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
xmny2a y2 la vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xmny2b y2 pa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* cross-coupled pair, aligns both phases
xmpx1a nx1 pa vsa vsa sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ off while parked, so park never fights it
xmpx1b y1 y2 nx1 vsa sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ weaker than the nor, either side can flip it
xmnx1 y1 y2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmpx2a nx2 pa vsa vsa sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xmpx2b y2 y1 nx2 vsa sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xmnx2 y2 y1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* tapered chain on vsa
xmpz1 z1 y1 vsa vsa sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 ad=7 as=7 pd=29 ps=29 $ taper about 3.5
xmnz1 z1 y1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xmpz2 z2 y2 vsa vsa sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 ad=7 as=7 pd=29 ps=29
xmnz2 z2 y2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xmpb1 b1 z1 vsa vsa sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 ad=24 as=24 pd=97 ps=97 $ 700 ohm at vsa 1.5 V, ss, -40 C
xmnb1 b1 z1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25 $ matched to the pull-up, plates cross together
xmpb2 b2 z2 vsa vsa sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 ad=24 as=24 pd=97 ps=97
xmnb2 b2 z2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25

* rail selector
xmph1 vh vbat vsa vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9 $ static load only
xmph2 vh vsa vbat vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* release from rst_n
xmprb rstb rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnrb rstb rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpr1 hold relq vh vh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weak, nmos wins at 1.71 V
xmpr2 relq hold vh vh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnr1 hold rst_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xmnr2 relq rstb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xmnr3 relq hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ completes a hold that the stack starts without vdd
* With vdd absent nothing drives the latch, so this stack pulls hold to vh. The diode ahead of
* the vdd gate keeps it near threshold once vdd is up (13 nA at tt, 31 nA at ff_hot).
xmpw1 nw1 nw1 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpw2 hold vdd nw1 vh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpri rel hold vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmnri rel hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* s_in enable
xmpeinb einn en_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmneinb einn en_in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpein1 ein einb vh vh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpein2 einb ein vh vh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmnein1 ein einn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xmnein2 einb en_in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xmpgin1 gin ein vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xmpgin2 gin rel vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ holds the gate at vh until release
xmngin1 gin ein ngin vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.5 as=0.5 pd=3 ps=3 $ slow turn-on, soft start of vin
xmngin2 ngin rel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.5 as=0.5 pd=3 ps=3
xmsin vin gin vsa win sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=50 as=50 pd=201 ps=201 $ about 90 ohm at vsa 2.5 V
xmbin1 win vin vsa win sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ well only
xmbin3 win gin vsa win sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9 $ pins the well to the source while the switch is on
xmbin2 win vsa vin win sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* s_ser enable
xmpeserb esern en_ser vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmneserb esern en_ser vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpeser1 eser eserb vh vh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpeser2 eserb eser vh vh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmneser1 eser esern vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xmneser2 eserb en_ser vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xmpgser1 gser eser vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xmpgser2 gser rel vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ holds the gate at vh until release
xmngser1 gser eser ngser vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.5 as=0.5 pd=3 ps=3
xmngser2 ngser rel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.5 as=0.5 pd=3 ps=3
xmsser vin gser vprev wser sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=50 as=50 pd=201 ps=201 $ about 90 ohm at vprev 2.5 V
xmbser1 wser vin vprev wser sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ well only
xmbser3 wser gser vprev wser sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xmbser2 wser vprev vin wser sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* s_out enable
xmpeoutb eoutn en_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmneoutb eoutn en_out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpeout1 eout eoutb vh vh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmpeout2 eoutb eout vh vh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmneout1 eout eoutn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xmneout2 eoutb en_out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xmpgout1 gout eout vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xmpgout2 gout rel vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ holds the gate at vh until release
xmngout1 gout eout ngout vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.5 as=0.5 pd=3 ps=3
xmngout2 ngout rel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.5 as=0.5 pd=3 ps=3
xmsout vbat gout vout vbat sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 ad=75 as=75 pd=301 ps=301 $ keeps vout within 0.3 V of vbat at the transfer peak

.ends
