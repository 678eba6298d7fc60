* precharge block testbench

.include "spice/precharge.spice"

* corner supply: ramp target and held level
.param vramp={vdd} vhold={vdd}

* ramp at 10 uA
* Every load fades out below 50 mV so that VOUT starts at 0 V in the operating point.
Vvin1 vin1 0 pwl(0 0 50u {vramp})
Vref1 reference1 0 1.3
Rref1 reference1 vref1 100k
Cref1 vref1 0 2p
X1 vin1 vout_pin1 vref1 0 ready1 rdyh1 nrdyh1 precharge
Vsense1 vout_pin1 vout1 0
Cout1 vout1 0 1n
Bload1 vout1 0 i=10u*tanh(max(v(vout1),0)/0.05)
Cready1 ready1 0 10f
Crdyh1 rdyh1 0 40f
Cnrdyh1 nrdyh1 0 40f

* ramp at 0.5 uA
Vvin2 vin2 0 pwl(0 0 50u {vramp})
Vref2 reference2 0 1.3
Rref2 reference2 vref2 100k
Cref2 vref2 0 2p
X2 vin2 vout_pin2 vref2 0 ready2 rdyh2 nrdyh2 precharge
Vsense2 vout_pin2 vout2 0
Cout2 vout2 0 1n
Bload2 vout2 0 i=0.5u*tanh(max(v(vout2),0)/0.05)
Cready2 ready2 0 10f
Crdyh2 rdyh2 0 40f
Cnrdyh2 nrdyh2 0 40f

* VOUT held by a source: 1.25 V, then 1.30 V for the quiescent current, then 0.95 V
Vvin3 vin3 0 pwl(0 0 50u {vhold})
Vref3 reference3 0 1.3
Rref3 reference3 vref3 100k
Cref3 vref3 0 2p
X3 vin3 vout_pin3 vref3 0 ready3 rdyh3 nrdyh3 precharge
Vsense3 vout_pin3 vout3 0
Vout3 vout3 0 pwl(0 0 20u 0 100u 1.25 200u 1.25 201u 1.30 400u 1.30 401u 0.95 450u 0.95 451u 1.30)
Cready3 ready3 0 10f
Crdyh3 rdyh3 0 40f
Cnrdyh3 nrdyh3 0 40f

* VIN drops to 0 and ramps again
Vvin4 vin4 0 pwl(0 0 50u {vramp} 200u {vramp} 230u 0 300u 0 350u {vramp})
Vref4 reference4 0 1.3
Rref4 reference4 vref4 100k
Cref4 vref4 0 2p
X4 vin4 vout_pin4 vref4 0 ready4 rdyh4 nrdyh4 precharge
Vsense4 vout_pin4 vout4 0
Cout4 vout4 0 1n
Bload4 vout4 0 i=10u*tanh(max(v(vout4),0)/0.05)
Cready4 ready4 0 10f
Crdyh4 rdyh4 0 40f
Cnrdyh4 nrdyh4 0 40f

.control
set num_threads=1
save v(vin1) v(vout1) v(ready1) v(rdyh1) v(nrdyh1) i(vsense1) v(x1.reset)
save v(vin2) v(vout2) v(ready2) v(rdyh2) v(nrdyh2)
save v(vin3) v(ready3) i(vsense3) i(vvin3) v(vref3) v(vref1)
save v(vin4) v(vout4) v(ready4) v(rdyh4) v(nrdyh4)
echo "precharge_tb: transient 0 to 500 us"
* Keep the step at 50 ns or less. Longer steps across a fast BELOW edge have shown a false one-point flip of the weakly held latch.
tran 20n 500u 0 50n

* clear every figure so that a failed measure cannot pass on an old value
let t_release = -1e30
let t_ready1 = -1e30
let t_ready2 = -1e30
let t_vin2v0 = -1e30
let t_vout1v0 = -1e30
let t_ramp4 = -1e30
let t_ready4 = -1e30
let isource_hold = -1e30
let iq_vin = -1e30
let isource_low = -1e30
let vref_held = -1e30
let ready_hold = -1e30

* count figures that could not be measured, in place of printing them
let missing = 0

echo "precharge_tb: ramp at 10 uA"
meas tran t_release when v(x1.reset)=0.5 fall=1
if t_release > 0
  let vin_at_release = v(vin1)[length(time)-1]
  meas tran vin_at_release find v(vin1) at=t_release
  echo "vin_at_release = $&vin_at_release"
else
  let missing = missing + 1
end
meas tran t_ready1 when v(ready1)=0.6 rise=1
meas tran t_vin2v0 when v(vin1)=2.0 rise=1
meas tran t_vout1v0 when v(vout1)=1.0 rise=1
if t_ready1 > 0
  let vout_at_ready_10u = v(vout1)[length(time)-1]
  meas tran vout_at_ready_10u find v(vout1) at=t_ready1
  echo "vout_at_ready_10u = $&vout_at_ready_10u"
else
  let missing = missing + 1
end
if t_vout1v0 > t_vin2v0
  let ramp = (time ge t_vin2v0) * (time le t_vout1v0)
  let isource_min_ramp_ua = 1e6 * vecmin(ramp * i(vsense1) + (1 - ramp) * 1)
  echo "isource_min_ramp_ua = $&isource_min_ramp_ua"
  let t_vout_1v0_us = 1e6 * t_vout1v0
  echo "t_vout_1v0_us = $&t_vout_1v0_us"
else
  let missing = missing + 1
  let missing = missing + 1
end
let vout_max_10u = vecmax(v(vout1))
echo "vout_max_10u = $&vout_max_10u"
let vref_swing_mv = 1000 * (vecmax(v(vref1)) - vecmin(v(vref1)))
echo "vref_swing_mv = $&vref_swing_mv"

echo "precharge_tb: ramp at 0.5 uA"
meas tran t_ready2 when v(ready2)=0.6 rise=1
if t_ready2 > 0
  let vout_at_ready_0u5 = v(vout2)[length(time)-1]
  meas tran vout_at_ready_0u5 find v(vout2) at=t_ready2
  echo "vout_at_ready_0u5 = $&vout_at_ready_0u5"
else
  let missing = missing + 1
end
let vout_max_0u5 = vecmax(v(vout2))
echo "vout_max_0u5 = $&vout_max_0u5"

* flag RDYH above half VIN or NRDYH below half VIN before READY, from VIN = 1 V
echo "precharge_tb: output states during the ramps"
let wrong_state = 0
if t_ready1 > 0
  let before = (v(vin1) ge 1.0) * (time lt t_ready1 - 0.5u)
  let wrong_state = wrong_state + vecmax(before * ((v(rdyh1) gt 0.5 * v(vin1)) + (v(nrdyh1) lt 0.5 * v(vin1))))
  let after = time gt t_ready1 + 1u
  let wrong_state = wrong_state + vecmax(after * ((v(rdyh1) lt 0.5 * v(vin1)) + (v(nrdyh1) gt 0.5 * v(vin1))))
else
  let wrong_state = wrong_state + 1
end
if t_ready2 > 0
  let before = (v(vin2) ge 1.0) * (time lt t_ready2 - 0.5u)
  let wrong_state = wrong_state + vecmax(before * ((v(rdyh2) gt 0.5 * v(vin2)) + (v(nrdyh2) lt 0.5 * v(vin2))))
else
  let wrong_state = wrong_state + 1
end
let nrdyh_min_ratio = vecmin((v(vin1) ge 1.0) * (time lt t_ready1 - 0.5u) * v(nrdyh1) / (v(vin1) + 1e-3) + ((v(vin1) lt 1.0) + (time ge t_ready1 - 0.5u)))
echo "nrdyh_min_over_vin = $&nrdyh_min_ratio"

echo "precharge_tb: VIN drop and second ramp"
meas tran t_ramp4 when v(vin4)=1.0 rise=2
meas tran t_ready4 when v(rdyh4)=1.8 rise=2
if t_ready4 > t_ramp4
  let second = (time ge t_ramp4) * (time lt t_ready4 - 0.5u)
  let wrong_state = wrong_state + vecmax(second * ((v(rdyh4) gt 0.5 * v(vin4)) + (v(nrdyh4) lt 0.5 * v(vin4))))
  let vout_at_second_ready = v(vout4)[length(time)-1]
  meas tran vout_at_second_ready find v(vout4) at=t_ready4
  echo "vout_at_second_ready = $&vout_at_second_ready"
else
  let wrong_state = wrong_state + 1
  let missing = missing + 1
end
echo "rdyh_nrdyh_wrong_state = $&wrong_state"

echo "precharge_tb: VOUT held by a source"
meas tran ready_hold find v(ready3) at=150u
meas tran isource_hold avg i(vsense3) from=150u to=200u
meas tran iq_vin avg i(vvin3) from=300u to=400u
meas tran ivout_ready avg i(vsense3) from=300u to=400u
meas tran isource_low avg i(vsense3) from=420u to=450u
if ready_hold > 1.0
  let isource_1v25_na = 1e9 * isource_hold
  let iq_vin_na = -1e9 * iq_vin
  let ivout_1v30_na = -1e9 * ivout_ready
  let isource_0v95_ua = 1e6 * isource_low
  echo "isource_1v25_na = $&isource_1v25_na"
  echo "iq_vin_na = $&iq_vin_na"
  echo "ivout_1v30_na = $&ivout_1v30_na"
  echo "isource_0v95_ua = $&isource_0v95_ua"
  meas tran vref_held avg v(vref3) from=300u to=400u
  let vref_drop_mv = 1000 * (1.3 - vref_held)
  echo "vref_drop_mv = $&vref_drop_mv"
else
  let missing = missing + 1
  let missing = missing + 1
  let missing = missing + 1
  let missing = missing + 1
  let missing = missing + 1
end
echo "precharge_missing_figures = $&missing"
.endc

.end
