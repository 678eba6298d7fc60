* core and bias taps testbench
.include "spice/power_stage.spice"
.include "spice/gate_drive.spice"
.include "spice/bias.spice"
.include "spice/core.spice"

.param vin={vdd} vo=1.24

* VIN ramp from 0 in 50 us, READY at 60 us
Vvin vin 0 pwl(0 0 50u {vin})
Vvout vout 0 {vo}
Vrdyh rdyh 0 pwl(0 0 60u 0 60.01u {vin})
Vnrdyh nrdyh 0 pwl(0 0 50u {vin} 60u {vin} 60.01u 0)

* phases through 1 kOhm, A from 70 us, 1 us phases, bottom plate 3 ns ahead
.param tr=2n
Von2 s2 0 pulse(0 {vo} 70.005u {tr} {tr} 994n 2u)
Von1 s1 0 pulse(0 {vo} 70.008u {tr} {tr} 991n 2u)
Von4 s4 0 pulse(0 {vo} 71.005u {tr} {tr} 994n 2u)
Von3 s3 0 pulse(0 {vo} 71.008u {tr} {tr} 991n 2u)
Von1b s1b 0 pulse({vo} 0 70.008u {tr} {tr} 991n 2u)
Von3b s3b 0 pulse({vo} 0 71.008u {tr} {tr} 991n 2u)
Von4b s4b 0 pulse({vo} 0 71.005u {tr} {tr} 994n 2u)
R1 s1 on1 1k
R2 s2 on2 1k
R3 s3 on3 1k
R4 s4 on4 1k
R1b s1b on1b 1k
R3b s3b on3b 1k
R4b s4b on4b 1k

XB vin 0 b1 b2 b3 b4 b5 b6 bias
XC vin vout 0 ct cb on1 on2 on3 on4 on1b on3b on4b b1 b2 b3 b4 rdyh nrdyh core

.control
set num_threads=1
option method=gear
tran 1n 80u 0 5n uic
write stress.raw

* tap error against the resistive ratio during the ramp, either sign
let lag1 = abs(0.57*v(vin) - v(b1))
let lag3 = abs(0.76*v(vin) - v(b3))
let lag2 = abs(0.15*v(vin) - v(b2))
let lag4 = abs(0.25*v(vin) - v(b4))
meas tran tap_lag_b1 max lag1 from=5u to=50u
meas tran tap_lag_b3 max lag3 from=5u to=50u
meas tran tap_lag_b2 max lag2 from=5u to=50u
meas tran tap_lag_b4 max lag4 from=5u to=50u

* S1 on level over a whole phase A, as drive below VIN
let drive1 = v(vin) - v(xc.g1)
meas tran s1_drive_start find drive1 at=76.1u
meas tran s1_drive_end find drive1 at=76.99u

* tap sag at a phase change
meas tran b1_before find v(b1) at=76.99u
meas tran b1_min min v(b1) from=77u to=77.2u
meas tran b1_max max v(b1) from=77u to=77.2u
let b1_step = max(abs(b1_max - b1_before), abs(b1_before - b1_min))
meas tran b3_before find v(b3) at=76.99u
meas tran b3_min min v(b3) from=77u to=77.2u
meas tran b3_max max v(b3) from=77u to=77.2u
let b3_step = max(abs(b3_max - b3_before), abs(b3_before - b3_min))

echo "tap_lag_b1_v = $&tap_lag_b1"
echo "tap_lag_b3_v = $&tap_lag_b3"
echo "tap_lag_b2_v = $&tap_lag_b2"
echo "tap_lag_b4_v = $&tap_lag_b4"
echo "s1_drive_start_v = $&s1_drive_start"
echo "s1_drive_end_v = $&s1_drive_end"
echo "b1_sag_v = $&b1_step"
echo "b3_sag_v = $&b3_step"
.endc
.end
