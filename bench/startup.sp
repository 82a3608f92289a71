power-up of the bias and reset, and one sample window
.param tramp=1u

vvdd vdd_src 0 pwl(0 0 1u 0 {1u+tramp} {vdd})
rvdd vdd_src vdd 1
xbias vdd 0 nbias pbias rcp_bias
xpor vdd 0 nbias rst_n rcp_por

* bias probes
vpn pn 0 0.9
xpn pn nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vpp pp 0 0.9
xpp pp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate load of the three comparators, estimate
cln nbias 0 150f
clp pbias vdd 150f

* array divider and sample-and-hold, window from 15 to 25 us
vsa vsa 0 pwl(0 1.25 15u 1.25 15.3u 3.75)
xdiv vsa a5 a3 a2 vk 0 div_array
vsmp smp_src 0 pwl(0 0 15u 0 15.001u {vdd} 25u {vdd} 25.001u 0)
xsb smp_src 0 0 vdd vdd smp sky130_fd_sc_hd__clkbuf_1
xsh vk smp vkh nbias pbias vdd 0 rcp_sh

.option method=gear
.control
let worst = 0
foreach tr 1e-6 100e-6
  alterparam tramp=$tr
  reset
  let tend = 1e-6 + $tr
  let tstop = tend + 30e-6
  tran 10n $&tstop 0 10n
  let in = -i(vpn)
  let ip = i(vpp)
  let n = length(in) - 1
  let bad = (abs(in/in[n] - 1) gt 0.05) | (abs(ip/ip[n] - 1) gt 0.05)
  let tbias = vecmax(time*bad) - tend
  meas tran trst when v(rst_n)=0.9 rise=last
  let trel = trst - tend
  let s = 0
  if tbias > s
    let s = tbias
  end
  if trel > s
    let s = trel
  end
  echo "ramp $tr bias settled $&tbias s, rst_n released $&trel s after the ramp"
  if s > worst
    let worst = s
  end
  if $tr < 2e-6
    set startrails = ( vdd vsa )
    set startnodes = ( vdd nbias pbias rst_n vk vkh xsh.a1o xsh.hold )
.include $ROOT/bench/start_check.inc
    meas tran vkh_held find v(vkh) at=26u
    meas tran vk_end find v(vk) at=26u
    let sh = (vkh_held - vk_end)*1e3
    set sherr = "$&sh"
  end
end
let worst_us = worst*1e6
echo "settle_us = $&worst_us"
echo "sh_err_mv = $sherr"
.endc
.end
