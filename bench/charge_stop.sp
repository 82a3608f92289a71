charge-stop threshold after start-up trim

* supply and bias
vvdd vdd_src 0 pwl(0 0 1u {vdd})
rvdd vdd_src vdd 1
xbias vdd 0 nbias pbias rcp_bias
xpor vdd 0 nbias rst_n rcp_por

* battery behind 1 Ohm, sensed at the pin
vbat bat_src 0 dc 4.22
rbat bat_src vbat 1
cbat vbat 0 100n

* reference through 1 kOhm
vref ref_src 0 1.2
rref ref_src vref 1k

* clock, 5 MHz, stopped while the divider settles
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_1

* dividers and the charge-stop comparator
xdivbat vbat t66 t44 tld 0 div_battery
xdivref vref tref 0 div_ref
xcmpld tld tref clk cal c4 c3 c2 c1 c0 full nbias pbias vdd 0 rcp_cmp

* start-up trim, co-simulated, with the mode comparator inputs held low
vlow low 0 0
atin [rst_n clk low low full] [d_rst d_clk d_hi d_lo d_ld] tobits
atrim [d_rst d_clk d_hi d_lo d_ld] [q_rdy q_cal qh4 qh3 qh2 qh1 qh0 ql4 ql3 ql2 ql1 ql0 qd4 qd3 qd2 qd1 qd0] trimlogic
atout [q_rdy q_cal qd4 qd3 qd2 qd1 qd0] [l_rdy l_cal l4 l3 l2 l1 l0] tolevels
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2}
.model tolevels dac_bridge out_low=0 out_high={vdd}
.model trimlogic d_cosim simulation="ivlng" sim_args=["$ROOT/build/trim/rcp_trim.vvp"]

* kit buffers on every logic output
xbrdy l_rdy 0 0 vdd vdd ready sky130_fd_sc_hd__buf_1
xbcal l_cal 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1
xb4 l4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_1
xb3 l3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_1
xb2 l2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_1
xb1 l1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_1
xb0 l0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_1

.control
save clk_src vbat tld ready full c4 c3 c2 c1 c0 vdd vbat t66 t44 tld vref tref nbias pbias rst_n full xcmpld.tail xcmpld.dp xcmpld.dn xcmpld.tail2 xcmpld.ep xcmpld.en

* power-up, reset release and the five-step search with the battery at 4.22 V
* At ss and -40 C the reset is released only after about 5 us, so the search is awaited in
* steps of 0.5 us rather than at a fixed time.
let tnext = 6u
stop when time = 6u
tran 2n 1m 0 50n
set startrails = ( vdd vbat )
set startnodes = ( vdd vbat t66 t44 tld vref tref nbias pbias rst_n full xcmpld.tail xcmpld.dp xcmpld.dn xcmpld.tail2 xcmpld.ep xcmpld.en )
.include $ROOT/bench/start_check.inc
let n = length(time) - 1
repeat 40
  if ready[n] lt 0.9
    let tnext = tnext + 0.5u
    delete all
    stop when time = $&tnext
    resume
    let n = length(time) - 1
  end
end
let ok = ready[n] gt 0.9
let tready = 1e6*tnext
echo "ready_us = $&tready"
let code = (c4[n] gt 0.9)*16 + (c3[n] gt 0.9)*8 + (c2[n] gt 0.9)*4 + (c1[n] gt 0.9)*2 + (c0[n] gt 0.9)
let vdd_now = vecmax(clk_src)
echo "trim_ready = $&ok"
echo "code_ld = $&code"

* The co-simulated logic can run only once in an ngspice session, so the battery voltage is bisected
* within the same transient with the code held. The divider settles for several microseconds after
* each step, so the clock is stopped until tld drifts by less than 5 uV in 1 us.
let lo = 4.14
let hi = 4.30
let ok_settle = 1
repeat 10
  let mid = (lo + hi)/2
  alter vbat dc = $&mid
  alter @vclk[pulse] = [ 0 0 100n 1n 1n 99n 200n ]
  let last = tld[length(tld) - 1]
  let drift = 1
  let waited = 0
  while drift gt 5u
    let tnext = tnext + 1u
    let waited = waited + 1
    delete all
    stop when time = $&tnext
    resume
    let n = length(time) - 1
    let drift = abs(tld[n] - last)
    let last = tld[n]
    if waited gt 40
      let drift = 0
      let ok_settle = 0
    end
  end
  alter @vclk[pulse] = [ 0 $&vdd_now 100n 1n 1n 99n 200n ]
  let tnext = tnext + 0.6u
  delete all
  stop when time = $&tnext
  resume
  let n = length(time) - 1
  let s = full[n] gt 0.9
  let hi = s*mid + (1 - s)*hi
  let lo = s*lo + (1 - s)*mid
end

let vstop = (lo + hi)/2
echo "settled = $&ok_settle"
echo "vstop_v = $&vstop"
.endc
.end
