sample-and-hold buffer loop gain
.param vin=0.45

vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
xbias vdd 0 nbias pbias rcp_bias
vk vk 0 {vin}

* a1 with its loop broken, sample switch closed
xa1 vk a1i a1o nbias pbias vdd 0 rcp_ota
lb1 a1o a1i 1meg
cb1 a1i inj1 1
vinj1 inj1 0 dc 0 ac 1
cwa a1o 0 20f
xsn a1o vdd hold 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp a1o 0 hold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xch hold 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cwh hold 0 10f
xa2ld hold a2ld nbias pbias vdd 0 rcp_buf
cwl a2ld 0 50f

* a2 with its loop broken, driving two comparator inputs
vh h2 0 {vin}
xa2 h2 a2i a2o nbias pbias vdd 0 rcp_ota
lb2 a2o a2i 1meg
cb2 a2i inj2 1
vinj2 inj2 0 dc 0 ac 1
cwk a2o 0 50f
ccmp a2o 0 60f

.control
let pm1 = 1000
let pm2 = 1000
foreach v 0.2 0.45 0.7
  alterparam vin=$v
  reset
  ac dec 40 1k 1g
  let t1 = -v(a1o)/v(a1i)
  let t2 = -v(a2o)/v(a2i)
  let m1 = db(t1)
  let m2 = db(t2)
  let p1 = cph(t1)*180/pi
  let p2 = cph(t2)*180/pi
  meas ac f1 when m1=0 fall=1
  meas ac f2 when m2=0 fall=1
  meas ac ph1 find p1 when m1=0 fall=1
  meas ac ph2 find p2 when m2=0 fall=1
  meas ac g1 find m1 at=1k
  let q1 = 180 + ph1
  let q2 = 180 + ph2
  echo "vin $v a1 $&q1 deg at $&f1 Hz, a2 $&q2 deg at $&f2 Hz, dc gain $&g1 dB"
  if q1 < pm1
    let pm1 = q1
  end
  if q2 < pm2
    let pm2 = q2
  end
end
echo "a1_pm_deg = $&pm1"
echo "a2_pm_deg = $&pm2"

* initial solution at the last input, as a transient of one step
tran 1n 1n
set startrails = ( vdd )
set startnodes = ( vdd nbias pbias a1o hold a2ld a2o )
.include $ROOT/bench/start_check.inc
.endc
.end
