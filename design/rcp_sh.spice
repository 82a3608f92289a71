* sample-and-hold of the array voltage
.subckt rcp_sh vk smp vkh nbias pbias vdd vss

xa1 vk a1o nbias pbias vdd vss rcp_buf

* switch drive
xi1 smp vss vss vdd vdd smpb sky130_fd_sc_hd__inv_1
xi2 smpb vss vss vdd vdd smpd sky130_fd_sc_hd__inv_1

* sample switch, equal halves so that their charge cancels
xsn a1o smpd hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 0.3 mV step on 1 pF
xsp a1o smpb hold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold capacitor
xch hold vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, bottom plate on vss
cwh hold vss 10f $ wire estimate

xa2 hold vkh nbias pbias vdd vss rcp_buf
cwa a1o vss 20f $ wire estimate
cwk vkh vss 50f $ wire estimate
.ends
