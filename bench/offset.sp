comparator offset after start-up trim

.param vin_hi=0.5544 vin_lo=0.3696 vin_ld=0.844

* supply
vvdd vdd_src 0 pwl(0 0 1u {vdd})
rvdd vdd_src vdd 1
xbias vdd 0 nbias pbias rcp_bias
xpor vdd 0 nbias rst_n rcp_por

* clock, 5 MHz
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

* inputs, inn at the operating common mode of each comparator
vnhi nhi_src 0 {vin_hi}
vphi phi_src 0 {vin_hi}
vnlo nlo_src 0 {vin_lo}
vplo plo_src 0 {vin_lo}
vnld nld_src 0 {vin_ld}
vpld pld_src 0 {vin_ld}
rnhi nhi_src nhi 10k
rphi phi_src phi 10k
rnlo nlo_src nlo 10k
rplo plo_src plo 10k
rnld nld_src nld 10k
rpld pld_src pld 10k

xcmphi phi nhi clk cal chi4 chi3 chi2 chi1 chi0 out_hi nbias pbias vdd 0 rcp_cmp
xcmplo plo nlo clk cal clo4 clo3 clo2 clo1 clo0 out_lo nbias pbias vdd 0 rcp_cmp
xcmpld pld nld clk cal cld4 cld3 cld2 cld1 cld0 out_ld nbias pbias vdd 0 rcp_cmp

* start-up trim, co-simulated
atin [rst_n clk out_hi out_lo out_ld] [d_rst d_clk d_hi d_lo d_ld] tobits
atrim [d_rst d_clk d_hi d_lo d_ld] [q_rdy q_cal qh4 qh3 qh2 qh1 qh0 ql4 ql3 ql2 ql1 ql0 qd4 qd3 qd2 qd1 qd0] trimlogic
atout [q_rdy q_cal qh4 qh3 qh2 qh1 qh0 ql4 ql3 ql2 ql1 ql0 qd4 qd3 qd2 qd1 qd0]
+ [l_rdy l_cal lh4 lh3 lh2 lh1 lh0 ll4 ll3 ll2 ll1 ll0 ld4 ld3 ld2 ld1 ld0] tolevels
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2}
.model tolevels dac_bridge out_low=0 out_high={vdd}
.model trimlogic d_cosim simulation="ivlng" sim_args=["$ROOT/build/trim/rcp_trim.vvp"]


* kit buffers on every logic output
xbrdy l_rdy 0 0 vdd vdd ready sky130_fd_sc_hd__buf_1
xbcal l_cal 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xbh4 lh4 0 0 vdd vdd chi4 sky130_fd_sc_hd__buf_1
xbh3 lh3 0 0 vdd vdd chi3 sky130_fd_sc_hd__buf_1
xbh2 lh2 0 0 vdd vdd chi2 sky130_fd_sc_hd__buf_1
xbh1 lh1 0 0 vdd vdd chi1 sky130_fd_sc_hd__buf_1
xbh0 lh0 0 0 vdd vdd chi0 sky130_fd_sc_hd__buf_1
xbl4 ll4 0 0 vdd vdd clo4 sky130_fd_sc_hd__buf_1
xbl3 ll3 0 0 vdd vdd clo3 sky130_fd_sc_hd__buf_1
xbl2 ll2 0 0 vdd vdd clo2 sky130_fd_sc_hd__buf_1
xbl1 ll1 0 0 vdd vdd clo1 sky130_fd_sc_hd__buf_1
xbl0 ll0 0 0 vdd vdd clo0 sky130_fd_sc_hd__buf_1
xbd4 ld4 0 0 vdd vdd cld4 sky130_fd_sc_hd__buf_1
xbd3 ld3 0 0 vdd vdd cld3 sky130_fd_sc_hd__buf_1
xbd2 ld2 0 0 vdd vdd cld2 sky130_fd_sc_hd__buf_1
xbd1 ld1 0 0 vdd vdd cld1 sky130_fd_sc_hd__buf_1
xbd0 ld0 0 0 vdd vdd cld0 sky130_fd_sc_hd__buf_1

.control
save vdd nbias pbias rst_n out_hi out_lo out_ld xcmphi.tail xcmphi.dp xcmphi.dn xcmphi.tail2 xcmphi.ep xcmphi.en xcmplo.tail xcmplo.dp xcmplo.dn xcmplo.tail2 xcmplo.ep xcmplo.en xcmpld.tail xcmpld.dp xcmpld.dn xcmpld.tail2 xcmpld.ep xcmpld.en nhi_src nlo_src nld_src ready out_hi out_lo out_ld chi4 chi3 chi2 chi1 chi0 clo4 clo3 clo2 clo1 clo0 cld4 cld3 cld2 cld1 cld0

* power-up, reset release and the five-step search
* At ss and -40 C the reset is released only after about 5 us, so the search is awaited in
* steps of 0.5 us rather than at a fixed time.
let tnext = 6u
stop when time = 6u
tran 2n 40u
set startrails = ( vdd )
set startnodes = ( vdd nbias pbias rst_n out_hi out_lo out_ld xcmphi.tail xcmphi.dp xcmphi.dn xcmphi.tail2 xcmphi.ep xcmphi.en xcmplo.tail xcmplo.dp xcmplo.dn xcmplo.tail2 xcmplo.ep xcmplo.en xcmpld.tail xcmpld.dp xcmpld.dn xcmpld.tail2 xcmpld.ep xcmpld.en )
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
let c_hi = (chi4[n] gt 0.9)*16 + (chi3[n] gt 0.9)*8 + (chi2[n] gt 0.9)*4 + (chi1[n] gt 0.9)*2 + (chi0[n] gt 0.9)
let c_lo = (clo4[n] gt 0.9)*16 + (clo3[n] gt 0.9)*8 + (clo2[n] gt 0.9)*4 + (clo1[n] gt 0.9)*2 + (clo0[n] gt 0.9)
let c_ld = (cld4[n] gt 0.9)*16 + (cld3[n] gt 0.9)*8 + (cld2[n] gt 0.9)*4 + (cld1[n] gt 0.9)*2 + (cld0[n] gt 0.9)
echo "trim_ready = $&ok"
echo "code_hi = $&c_hi"
echo "code_lo = $&c_lo"
echo "code_ld = $&c_ld"

* The co-simulated logic can run only once in an ngspice session, so the trip points are bisected
* within the same transient: each step alters the inputs and waits three strobes with the codes held.
let lo_hi = -0.04
let hi_hi = 0.04
let lo_lo = -0.04
let hi_lo = 0.04
let lo_ld = -0.04
let hi_ld = 0.04
repeat 13
  let m_hi = (lo_hi + hi_hi)/2
  let m_lo = (lo_lo + hi_lo)/2
  let m_ld = (lo_ld + hi_ld)/2
  let v_hi = nhi_src[0] + m_hi
  let v_lo = nlo_src[0] + m_lo
  let v_ld = nld_src[0] + m_ld
  alter vphi dc = $&v_hi
  alter vplo dc = $&v_lo
  alter vpld dc = $&v_ld
  let tnext = tnext + 0.6u
  delete all
  stop when time = $&tnext
  resume
  let n = length(time) - 1
  let s_hi = out_hi[n] gt 0.9
  let s_lo = out_lo[n] gt 0.9
  let s_ld = out_ld[n] gt 0.9
  let hi_hi = s_hi*m_hi + (1 - s_hi)*hi_hi
  let lo_hi = s_hi*lo_hi + (1 - s_hi)*m_hi
  let hi_lo = s_lo*m_lo + (1 - s_lo)*hi_lo
  let lo_lo = s_lo*lo_lo + (1 - s_lo)*m_lo
  let hi_ld = s_ld*m_ld + (1 - s_ld)*hi_ld
  let lo_ld = s_ld*lo_ld + (1 - s_ld)*m_ld
end

let off_hi = 500*(lo_hi + hi_hi)
let off_lo = 500*(lo_lo + hi_lo)
let off_ld = 500*(lo_ld + hi_ld)
let a_hi = abs(off_hi)
let a_lo = abs(off_lo)
let a_ld = abs(off_ld)
let worst = (a_hi ge a_lo)*a_hi + (a_hi lt a_lo)*a_lo
let worst = (worst ge a_ld)*worst + (worst lt a_ld)*a_ld
echo "offset_hi_mv = $&off_hi"
echo "offset_lo_mv = $&off_lo"
echo "offset_ld_mv = $&off_ld"
echo "worst_mv = $&worst"
.endc
.end
