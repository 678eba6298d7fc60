* auxiliary stage testbench, 3:2 steps at VIN 3.1 V and 2.6 V
.include "spice/power_stage.spice"
.include "spice/gate_drive.spice"
.include "spice/bias.spice"
.include "spice/core.spice"
.include "spice/aux_stage.spice"
.include "spice/aux_drive.spice"

* both auxiliary blocks as one instance, for the terminal stress of their devices
.subckt aux VINS VIND VOUT VOUTD GND CB AT AB ON58 ON58B ON6 ON6B ON7 ON7B B5 B6 RDYH NRDYH
XAS VINS VOUT GND CB AT AB G5 B5 G6 B6 G6C G7 G8 RDYH NRDYH aux_stage
XAD ON58 ON58B ON6 ON6B ON7 ON7B VIND VOUTD GND CB G5 G6 G6C G7 G8 RDYH NRDYH aux_drive
.ends aux

* VIN is set by each run, not by the corner, because 3:2 serves 2.6 to 3.15 V only
.param vin=3.1 vo=1.30 tr=2n step=1u t0=53u

* VIN ramp from 0 in 50 us, READY at 52 us
Vvin vin 0 pwl(0 0 50u {vin})
Vrdyh rdyh 0 pwl(0 0 52u 0 52.01u {vin})
Vnrdyh nrdyh 0 pwl(0 0 50u {vin} 52u {vin} 52.01u 0)

* VOUT, 1 nF on a 1.30 V source through 20 Ohm
Vvo vsrc 0 {vo}
Rvo vsrc vout 20
Cvo vout 0 1n

* meters on the auxiliary supplies
Vmsv vin vins 0
Vmdv vin vind 0
Vmdo vout voutd 0

* 3:2 steps through 1 kOhm, each lasting one step: 1b from t0, then phase 2, then 1a
* Every change opens all switches, closes the bottom plate 5 ns later and the top plate 10 ns later.
* A switch closed in two steps of a period gets two pulse sources in series.
Von2x s2x 0 pulse(0 {vo} {t0+5n} {tr} {tr} {step-5n-tr} {3*step})
Von2 s2 s2x pulse(0 {vo} {t0+2*step+5n} {tr} {tr} {step-5n-tr} {3*step})
Von1x s1x 0 pulse(0 {vo} {t0+10n} {tr} {tr} {step-10n-tr} {3*step})
Von1 s1 s1x pulse(0 {vo} {t0+2*step+10n} {tr} {tr} {step-10n-tr} {3*step})
Von1bx s1bx 0 pulse({vo} 0 {t0+10n} {tr} {tr} {step-10n-tr} {3*step})
Von1b s1b s1bx pulse(0 {-vo} {t0+2*step+10n} {tr} {tr} {step-10n-tr} {3*step})
Von3 s3 0 pulse(0 {vo} {t0+step+10n} {tr} {tr} {step-10n-tr} {3*step})
Von3b s3b 0 pulse({vo} 0 {t0+step+10n} {tr} {tr} {step-10n-tr} {3*step})
Von4 s4 0 0
Von4b s4b 0 {vo}
Von58 s58 0 pulse(0 {vo} {t0+step+5n} {tr} {tr} {step-5n-tr} {3*step})
Von58b s58b 0 pulse({vo} 0 {t0+step+5n} {tr} {tr} {step-5n-tr} {3*step})
Von7 s7 0 pulse(0 {vo} {t0+5n} {tr} {tr} {step-5n-tr} {3*step})
Von7b s7b 0 pulse({vo} 0 {t0+5n} {tr} {tr} {step-5n-tr} {3*step})
Von6 s6 0 pulse(0 {vo} {t0+10n} {tr} {tr} {step-10n-tr} {3*step})
Von6b s6b 0 pulse({vo} 0 {t0+10n} {tr} {tr} {step-10n-tr} {3*step})
R1 s1 on1 1k
R2 s2 on2 1k
R3 s3 on3 1k
R4 s4 on4 1k
R1b s1b on1b 1k
R3b s3b on3b 1k
R4b s4b on4b 1k
R58 s58 on58 1k
R58b s58b on58b 1k
R6 s6 on6 1k
R6b s6b on6b 1k
R7 s7 on7 1k
R7b s7b on7b 1k

XB vin 0 b1 b2 b3 b4 b5 b6 bias
XC vin vout 0 ct cb on1 on2 on3 on4 on1b on3b on4b b1 b2 b3 b4 rdyh nrdyh core
XA vins vind vout voutd 0 cb at ab on58 on58b on6 on6b on7 on7b b5 b6 rdyh nrdyh aux

.control
set num_threads=1
option method=gear

* VIN 3.1 V, steps of 1 us, four periods
alterparam vin = 3.1
alterparam step = 1u
reset
tran 1n 65u 0 5n uic
write stress.raw
echo "aux_32_tb: VIN 3.1 V, 1 us steps done"

* node windows from the first phase 2 on
meas tran ab_min min v(ab) from=54u to=65u
meas tran ab_max max v(ab) from=54u to=65u
meas tran at_min min v(at) from=54u to=65u
meas tran at_max max v(at) from=54u to=65u
meas tran cb_min min v(cb) from=54u to=65u
meas tran cb_max max v(cb) from=54u to=65u
meas tran ct_min min v(ct) from=54u to=65u
meas tran ct_max max v(ct) from=54u to=65u
meas tran at_j find v(at) at=63.99u
meas tran cb_j find v(cb) at=63.99u

* AB lift as C2 recharges from J in the steps 1b at 56 and 59 us
meas tran ab_1b_1 max v(ab) from=56u to=56.5u
meas tran ab_1b_2 max v(ab) from=59u to=59.5u
meas tran vo_1b find v(vout) at=55.99u
let ab_lift = max(ab_1b_1, ab_1b_2) - vo_1b

* drive energy over three whole periods, nine steps
let p_drive = v(vin)*i(vmdv) + v(vout)*i(vmdo)
meas tran e_drive integ p_drive from=55.9u to=64.9u
let e_step_pj = e_drive/9*1e12
echo "ab_min_31_v = $&ab_min"
echo "ab_max_31_v = $&ab_max"
echo "at_min_31_v = $&at_min"
echo "at_max_31_v = $&at_max"
echo "cb_min_31_v = $&cb_min"
echo "cb_max_31_v = $&cb_max"
echo "ct_min_31_v = $&ct_min"
echo "ct_max_31_v = $&ct_max"
echo "j_at_31_v = $&at_j"
echo "j_cb_31_v = $&cb_j"
echo "ab_lift_31_v = $&ab_lift"
echo "e_drive_step_31_pj = $&e_step_pj"

* VIN 3.1 V, each step held for 6 us
alterparam step = 6u
reset
tran 1n 71u 0 5n uic
write stress_2.raw
echo "aux_32_tb: VIN 3.1 V, 6 us steps done"

* static current from VIN at the end of 1b, phase 2 and 1a
let i_vin_aux = i(vmsv) + i(vmdv)
meas tran i_1b avg i_vin_aux from=57u to=58.9u
meas tran i_2 avg i_vin_aux from=63u to=64.9u
meas tran i_1a avg i_vin_aux from=69u to=70.9u
let i_1b_na = i_1b*1e9
let i_2_na = i_2*1e9
let i_1a_na = i_1a*1e9
let drive6 = v(vin) - v(xa.g6)
meas tran s6_drive_1b find drive6 at=58.9u
echo "i_vin_1b_31_na = $&i_1b_na"
echo "i_vin_2_31_na = $&i_2_na"
echo "i_vin_1a_31_na = $&i_1a_na"
echo "s6_drive_1b_31_v = $&s6_drive_1b"

* VIN 2.6 V, steps of 1 us, four periods
alterparam vin = 2.6
alterparam step = 1u
reset
tran 1n 65u 0 5n uic
write stress_3.raw
echo "aux_32_tb: VIN 2.6 V, 1 us steps done"

* node windows from the first phase 2 on
meas tran ab_min min v(ab) from=54u to=65u
meas tran ab_max max v(ab) from=54u to=65u
meas tran at_min min v(at) from=54u to=65u
meas tran at_max max v(at) from=54u to=65u
meas tran cb_min min v(cb) from=54u to=65u
meas tran cb_max max v(cb) from=54u to=65u
meas tran ct_min min v(ct) from=54u to=65u
meas tran ct_max max v(ct) from=54u to=65u
meas tran at_j find v(at) at=63.99u
meas tran cb_j find v(cb) at=63.99u

* AB lift as C2 recharges from J in the steps 1b at 56 and 59 us
meas tran ab_1b_1 max v(ab) from=56u to=56.5u
meas tran ab_1b_2 max v(ab) from=59u to=59.5u
meas tran vo_1b find v(vout) at=55.99u
let ab_lift = max(ab_1b_1, ab_1b_2) - vo_1b

* drive energy over three whole periods, nine steps
let p_drive = v(vin)*i(vmdv) + v(vout)*i(vmdo)
meas tran e_drive integ p_drive from=55.9u to=64.9u
let e_step_pj = e_drive/9*1e12
echo "ab_min_26_v = $&ab_min"
echo "ab_max_26_v = $&ab_max"
echo "at_min_26_v = $&at_min"
echo "at_max_26_v = $&at_max"
echo "cb_min_26_v = $&cb_min"
echo "cb_max_26_v = $&cb_max"
echo "ct_min_26_v = $&ct_min"
echo "ct_max_26_v = $&ct_max"
echo "j_at_26_v = $&at_j"
echo "j_cb_26_v = $&cb_j"
echo "ab_lift_26_v = $&ab_lift"
echo "e_drive_step_26_pj = $&e_step_pj"

* VIN 2.6 V, each step held for 6 us
alterparam step = 6u
reset
tran 1n 71u 0 5n uic
write stress_4.raw
echo "aux_32_tb: VIN 2.6 V, 6 us steps done"

* static current from VIN at the end of 1b, phase 2 and 1a
let i_vin_aux = i(vmsv) + i(vmdv)
meas tran i_1b avg i_vin_aux from=57u to=58.9u
meas tran i_2 avg i_vin_aux from=63u to=64.9u
meas tran i_1a avg i_vin_aux from=69u to=70.9u
let i_1b_na = i_1b*1e9
let i_2_na = i_2*1e9
let i_1a_na = i_1a*1e9
let drive6 = v(vin) - v(xa.g6)
meas tran s6_drive_1b find drive6 at=58.9u
echo "i_vin_1b_26_na = $&i_1b_na"
echo "i_vin_2_26_na = $&i_2_na"
echo "i_vin_1a_26_na = $&i_1a_na"
echo "s6_drive_1b_26_v = $&s6_drive_1b"
.endc
.end
