bias unit inside rcp_cmp against the reference branch of rcp_bias, and the comparator supply current

* The three comparators sit at the common modes of the offset bench, each on its own supply
* ammeter, with the trim code at mid scale (15). The unit is the first tail device of the first
* preamp stage (xmtail0), a copy of the pbias unit xmp1 of rcp_bias; the reference is xmp1 itself.
* The clock is held low until 8 us (preamps and trim DAC alone), then strobes the latch on every
* rising edge at 5 MHz, the most that any comparator is strobed.
.param vin_hi=0.5544 vin_lo=0.3696 vin_ld=0.844

vvdd vdd 0 {vdd}
xbias vdd 0 nbias pbias rcp_bias

vclk clk_src 0 pulse(0 {vdd} 8.1u 1n 1n 99n 200n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2
vhi in_hi 0 {vin_hi}
vlo in_lo 0 {vin_lo}
vld in_ld 0 {vin_ld}
vcal cal 0 0
vc4 c4 0 0
vc3 c3 0 {vdd}

* supply ammeters
vahi vdd vdd_hi 0
valo vdd vdd_lo 0
vald vdd vdd_ld 0
xcmphi in_hi in_hi clk cal c4 c3 c3 c3 c3 out_hi nbias pbias vdd_hi 0 rcp_cmp
xcmplo in_lo in_lo clk cal c4 c3 c3 c3 c3 out_lo nbias pbias vdd_lo 0 rcp_cmp
xcmpld in_ld in_ld clk cal c4 c3 c3 c3 c3 out_ld nbias pbias vdd_ld 0 rcp_cmp

.control
save i(vahi) i(valo) i(vald) @m.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
save @m.xcmphi.xmtail0.msky130_fd_pr__pfet_01v8[id] @m.xcmplo.xmtail0.msky130_fd_pr__pfet_01v8[id]
save @m.xcmpld.xmtail0.msky130_fd_pr__pfet_01v8[id] @m.xcmpld.xmu0.msky130_fd_pr__pfet_01v8[id]
tran 2n 12u
meas tran iref avg @m.xbias.xmp1.msky130_fd_pr__pfet_01v8[id] from=6u to=8u
meas tran iu_hi avg @m.xcmphi.xmtail0.msky130_fd_pr__pfet_01v8[id] from=6u to=8u
meas tran iu_lo avg @m.xcmplo.xmtail0.msky130_fd_pr__pfet_01v8[id] from=6u to=8u
meas tran iu_ld avg @m.xcmpld.xmtail0.msky130_fd_pr__pfet_01v8[id] from=6u to=8u
meas tran idac avg @m.xcmpld.xmu0.msky130_fd_pr__pfet_01v8[id] from=6u to=8u
meas tran is_hi avg i(vahi) from=6u to=8u
meas tran is_lo avg i(valo) from=6u to=8u
meas tran is_ld avg i(vald) from=6u to=8u
meas tran ik_hi avg i(vahi) from=8u to=12u
meas tran ik_lo avg i(valo) from=8u to=12u
meas tran ik_ld avg i(vald) from=8u to=12u
let ref_na = 1e9*iref
let unit_hi_na = 1e9*iu_hi
let unit_lo_na = 1e9*iu_lo
let unit_ld_na = 1e9*iu_ld
let dac_finger_na = 1e9*idac
let e_hi = abs(iu_hi/iref - 1)
let e_lo = abs(iu_lo/iref - 1)
let e_ld = abs(iu_ld/iref - 1)
let e = (e_hi ge e_lo)*e_hi + (e_hi lt e_lo)*e_lo
let e = (e ge e_ld)*e + (e lt e_ld)*e_ld
let mirror_err_pct = 100*e
let s = (is_hi ge is_lo)*is_hi + (is_hi lt is_lo)*is_lo
let s = (s ge is_ld)*s + (s lt is_ld)*is_ld
let cmp_static_ua = 1e6*s
let k = (ik_hi ge ik_lo)*ik_hi + (ik_hi lt ik_lo)*ik_lo
let k = (k ge ik_ld)*k + (k lt ik_ld)*ik_ld
let cmp_strobed_ua = 1e6*k
echo "ref_na = $&ref_na"
echo "unit_hi_na = $&unit_hi_na"
echo "unit_lo_na = $&unit_lo_na"
echo "unit_ld_na = $&unit_ld_na"
echo "mirror_err_pct = $&mirror_err_pct"
echo "dac_finger_na = $&dac_finger_na"
echo "cmp_static_ua = $&cmp_static_ua"
echo "cmp_strobed_ua = $&cmp_strobed_ua"
.endc
.end
