.subckt rcp_cmp inp inn clk cal c4 c3 c2 c1 c0 out nbias pbias vdd vss

* input select
xmcalbn calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcalbp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmselpn gp calb inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmselpp gp cal inp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmselnn gp cal inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmselnp gp calb inn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* preamp, first stage
xmtail0 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three bias units, 3 x 247 nA at tt: w and l of xmp1 in rcp_bias for a ratio of 1, l = 4 for under 1.4% from its drain voltage (bias_unit)
xmtail1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminp dp gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 um2, weak inversion
xminn dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmldp dp dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong inversion, so that mismatch hardly moves the 2:1 cross ratio
xmldn dn dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlxp dp dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlxn dn dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwdp dp vss 5f $ wire estimate
cwdn dn vss 5f $ wire estimate

* preamp, second stage, crossed so that ep follows dp
xmtail20 tail2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two bias units, 2 x 247 nA at tt, sized as xmtail0
xmtail21 tail2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmep ep dn tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmen en dp tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmledp ep ep vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross ratio 2:3, gain about 5
xmledn en en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlexp ep en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlexn en ep vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwep ep vss 3f $ wire estimate
cwen en vss 3f $ wire estimate

* trim dac
* a set bit steers its units to dn, which moves the trip towards out high
xmb0n c0b c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb0p c0b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmu0 m0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.54 l=20 nf=1 ad=0.1566 as=0.1566 pd=1.66 ps=1.66 $ fingers of w=0.54, two in series, about 15 nA a finger at tt (bias_unit)
xmv0 s0 pbias m0 vdd sky130_fd_pr__pfet_01v8 w=0.54 l=20 nf=1 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
xmsw0n dn c0b s0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsw0p dp c0 s0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1n c1b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1p c1b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmu1 m1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.08 l=20 nf=2 ad=0.3132 as=0.3132 pd=3.32 ps=3.32
xmv1 s1 pbias m1 vdd sky130_fd_pr__pfet_01v8 w=1.08 l=20 nf=2 ad=0.3132 as=0.3132 pd=3.32 ps=3.32
xmsw1n dn c1b s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsw1p dp c1 s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2n c2b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2p c2b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmu2 m2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.16 l=20 nf=4 ad=0.6264 as=0.6264 pd=6.64 ps=6.64
xmv2 s2 pbias m2 vdd sky130_fd_pr__pfet_01v8 w=2.16 l=20 nf=4 ad=0.6264 as=0.6264 pd=6.64 ps=6.64
xmsw2n dn c2b s2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsw2p dp c2 s2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb3n c3b c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb3p c3b c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmu3 m3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4.32 l=20 nf=8 ad=1.253 as=1.253 pd=13.28 ps=13.28
xmv3 s3 pbias m3 vdd sky130_fd_pr__pfet_01v8 w=4.32 l=20 nf=8 ad=1.253 as=1.253 pd=13.28 ps=13.28
xmsw3n dn c3b s3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsw3p dp c3 s3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb4n c4b c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb4p c4b c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmu4 m4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8.64 l=20 nf=16 ad=2.506 as=2.506 pd=26.56 ps=26.56
xmv4 s4 pbias m4 vdd sky130_fd_pr__pfet_01v8 w=8.64 l=20 nf=16 ad=2.506 as=2.506 pd=26.56 ps=26.56
xmsw4n dn c4b s4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsw4p dp c4 s4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* centring unit: the five bits steer 31 units, so without it the comparator with no offset
* balances half-way between codes 15 and 16, and the first decision of the search is a tie
* (doc/notes.rst, "Trim decision at half a step"); with it the balance lies at code 16
xmuz mz pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66 $ one unit, as xmu0
xmvz dp pbias mz vdd sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66

* half step during trim
* one more unit on dp while cal is high, so that the search leaves at most half a step and its
* decisions at codes 16 and 17 each have half a step of margin at no offset
xmuc mc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
xmvc sc pbias mc vdd sky130_fd_pr__pfet_01v8 w=0.54 l=20 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
xmswcp dp calb sc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmswcd vss cal sc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* strongarm latch, pmos input, reset low
xmclkbn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmclkbp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmlt lt clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ current-limited tail
xmlip xp ep lt vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, about 0.6 V gate drive at ss and -40 C
xmlin xn en lt vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlpp op on xp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regular vt, so that xp and xn integrate longer before regeneration
xmlpn on op xn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlnp op on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.5 slows regeneration to span several simulator steps
xmlnn on op vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrop op clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmron on clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrxp xp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrxn xn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch outputs buffered, so that the held state never loads op or on unevenly
xmiopn sb op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmiopp sb op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmionn rb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmionp rb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* sr latch, nand pair
xmqpa q sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmqpb q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmqna q sb nq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmqnb nq qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmqbpa qb rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmqbpb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmqbna qb rb nqb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmqbnb nqb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
xmobn out qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmobp out qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends
