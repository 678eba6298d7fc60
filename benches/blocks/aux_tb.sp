* auxiliary stage testbench, 2:1 with the stage parked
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

.param vin={vdd} vo=1.30 tr=2n step=1u t0=53u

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

* 2:1 phases through 1 kOhm, A from t0, bottom plate 5 ns and top plate 10 ns after each change
Von2 s2 0 pulse(0 {vo} {t0+5n} {tr} {tr} {step-5n-tr} {2*step})
Von1 s1 0 pulse(0 {vo} {t0+10n} {tr} {tr} {step-10n-tr} {2*step})
Von4 s4 0 pulse(0 {vo} {t0+step+5n} {tr} {tr} {step-5n-tr} {2*step})
Von3 s3 0 pulse(0 {vo} {t0+step+10n} {tr} {tr} {step-10n-tr} {2*step})
Von1b s1b 0 pulse({vo} 0 {t0+10n} {tr} {tr} {step-10n-tr} {2*step})
Von3b s3b 0 pulse({vo} 0 {t0+step+10n} {tr} {tr} {step-10n-tr} {2*step})
Von4b s4b 0 pulse({vo} 0 {t0+step+5n} {tr} {tr} {step-5n-tr} {2*step})
R1 s1 on1 1k
R2 s2 on2 1k
R3 s3 on3 1k
R4 s4 on4 1k
R1b s1b on1b 1k
R3b s3b on3b 1k
R4b s4b on4b 1k

* S6 and S7 closed from the first phase A and held, S5 and S8 open
Von7 s7 0 pwl(0 0 {t0+5n} 0 {t0+5n+tr} {vo})
Von7b s7b 0 pwl(0 {vo} {t0+5n} {vo} {t0+5n+tr} 0)
Von6 s6 0 pwl(0 0 {t0+10n} 0 {t0+10n+tr} {vo})
Von6b s6b 0 pwl(0 {vo} {t0+10n} {vo} {t0+10n+tr} 0)
Von58 s58 0 0
Von58b s58b 0 {vo}
R7 s7 on7 1k
R7b s7b on7b 1k
R6 s6 on6 1k
R6b s6b on6b 1k
R58 s58 on58 1k
R58b s58b on58b 1k

XB vin 0 b1 b2 b3 b4 b5 b6 bias
XC vin vout 0 ct cb on1 on2 on3 on4 on1b on3b on4b b1 b2 b3 b4 rdyh nrdyh core
XA vins vind vout voutd 0 cb at ab on58 on58b on6 on6b on7 on7b b5 b6 rdyh nrdyh aux

.control
set num_threads=1
option method=gear

* run 1, phase changes every 1 us
tran 1n 62u 0 5n uic
write stress.raw
echo "aux_tb: run 1 of 3 done"

* node windows once the first phase A has settled
meas tran ab_min_21 min v(ab) from=54u to=62u
meas tran ab_max_21 max v(ab) from=54u to=62u
meas tran at_min_21 min v(at) from=54u to=62u
meas tran at_max_21 max v(at) from=54u to=62u
meas tran cb_min_21 min v(cb) from=54u to=62u
meas tran cb_max_21 max v(cb) from=54u to=62u
meas tran ct_min_21 min v(ct) from=54u to=62u
meas tran ct_max_21 max v(ct) from=54u to=62u
let at_park = v(at) - 0.55*v(vin)
meas tran at_park_end find at_park at=51.9u
let b5_over_vin = v(b5)/v(vin)
let b6_over_vin = v(b6)/v(vin)
meas tran b5_ratio find b5_over_vin at=51.9u
meas tran b6_ratio find b6_over_vin at=51.9u
let b5_lag = abs(0.62*v(vin) - v(b5))
let b6_lag = abs(0.50*v(vin) - v(b6))
meas tran tap_lag_b5 max b5_lag from=5u to=50u
meas tran tap_lag_b6 max b6_lag from=5u to=50u
let vin_at_gap = v(vin) - v(at)
meas tran at_below_vin_21 max vin_at_gap from=54u to=62u
echo "ab_min_21_v = $&ab_min_21"
echo "ab_max_21_v = $&ab_max_21"
echo "at_min_21_v = $&at_min_21"
echo "at_max_21_v = $&at_max_21"
echo "cb_min_21_v = $&cb_min_21"
echo "cb_max_21_v = $&cb_max_21"
echo "ct_min_21_v = $&ct_min_21"
echo "ct_max_21_v = $&ct_max_21"
echo "at_below_vin_21_v = $&at_below_vin_21"
echo "at_park_error_v = $&at_park_end"
echo "b5_ratio = $&b5_ratio"
echo "b6_ratio = $&b6_ratio"
echo "tap_lag_b5_v = $&tap_lag_b5"
echo "tap_lag_b6_v = $&tap_lag_b6"

* run 2, each phase held for 40 us
alterparam step=40u
reset
tran 1n 133u 0 5n uic
write stress_2.raw
echo "aux_tb: run 2 of 3 done"

* S6 rail-side and AT-side drive below VIN, just after READY and at the end of each hold
let drive6 = v(vin) - v(xa.g6)
let drive6c = v(xa.xas.m6b) - v(xa.g6c)
meas tran s6_drive_start find drive6 at=54u
meas tran s6_drive_hold_a find drive6 at=92.9u
meas tran s6_drive_hold_b find drive6 at=132.9u
meas tran s6c_drive_start find drive6c at=54u
meas tran s6c_drive_hold find drive6c at=132.9u
let vin_at_gap = v(vin) - v(at)
meas tran at_hold_drop find vin_at_gap at=132.9u
meas tran ab_hold find v(ab) at=132.9u

* static current of the parked stage from VIN, and of the drive from VOUT, at the end of each hold
let i_stage = i(vmsv)
let i_drive = i(vmdv)
let i_drive_vout = i(vmdo)
meas tran i_stage_a avg i_stage from=83u to=92.9u
meas tran i_drive_a avg i_drive from=83u to=92.9u
meas tran i_stage_b avg i_stage from=123u to=132.9u
meas tran i_drive_b avg i_drive from=123u to=132.9u
meas tran i_dvout_b avg i_drive_vout from=123u to=132.9u
let i_vin_a_na = (i_stage_a + i_drive_a)*1e9
let i_vin_b_na = (i_stage_b + i_drive_b)*1e9
let i_vout_b_na = i_dvout_b*1e9
echo "s6_drive_start_v = $&s6_drive_start"
echo "s6_drive_hold_a_v = $&s6_drive_hold_a"
echo "s6_drive_hold_b_v = $&s6_drive_hold_b"
echo "s6c_drive_start_v = $&s6c_drive_start"
echo "s6c_drive_hold_v = $&s6c_drive_hold"
echo "at_hold_below_vin_v = $&at_hold_drop"
echo "ab_hold_v = $&ab_hold"
echo "i_vin_21a_na = $&i_vin_a_na"
echo "i_vin_21b_na = $&i_vin_b_na"
echo "i_vout_21b_na = $&i_vout_b_na"

* run 3, phase A held for 3 ms, for the settled S6 on level
* Only the nodes below are kept, so this record is not a stress record.
alterparam step=3m
reset
save vin at xa.g6 xa.xad.g6r
tran 1n 3.05m 0 100n uic
echo "aux_tb: run 3 of 3 done"
let drive6 = v(vin) - v(xa.g6)
let vin_at_gap = v(vin) - v(at)
meas tran s6_drive_1ms find drive6 at=1.05m
meas tran s6_drive_3ms find drive6 at=3.04m
meas tran g6r_3ms find v(xa.xad.g6r) at=3.04m
meas tran at_3ms_gap find vin_at_gap at=3.04m
echo "s6_drive_1ms_v = $&s6_drive_1ms"
echo "s6_drive_3ms_v = $&s6_drive_3ms"
echo "s6_hold_reference_v = $&g6r_3ms"
echo "at_3ms_below_vin_v = $&at_3ms_gap"
.endc
.end
