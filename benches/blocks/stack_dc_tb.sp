* stack on-resistance against cascode gate level
* typical devices at VIN 3.3 V, each stack with 0.1 V across it

.param vin={vdd} vo=1.3 drop=0.1

Vvin vin 0 {vin}
Vvout vout 0 {vo}

* S1, rail-side gate at its coupled on level
Vg1 g1 0 2.03
Vc1 g1c 0 1.881
Vd1 ct1 0 {vin-drop}
Vm1 vin s1 0
XP1A m1 g1 s1 s1 sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.63 pd=23.2 ps=29.0
XP1B ct1 g1c m1 m1 sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.9 pd=19.2 ps=24.0

* S2, rail-side gate driven to GND
Vg2 g2 0 0
Vc2 g2c 0 0.495
Vd2 cb2 0 {vo-drop}
Vm2 vout s2 0
XP2A m2 g2 s2 s2 sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.67 pd=45.8 ps=52.6
XP2B cb2 g2c m2 m2 sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.67 pd=45.8 ps=52.6

* S3, rail-side gate at its coupled on level
Vg3 g3 0 2.58
Vc3 g3c 0 2.508
Vd3 ct3 0 {vo+drop}
Vm3 s3 vout 0
XN3A m3 g3 s3 s3 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XN3B ct3 g3c m3 m3 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

* S4, rail-side gate driven to VOUT
Vg4 g4 0 {vo}
Vc4 g4c 0 0.825
Vd4 cb4 0 {drop}
Vm4 s4 0 0
XN4A m4 g4 s4 s4 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.2 ps=21.2
XN4B cb4 g4c m4 m4 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.2 ps=21.2

.control
set num_threads=1

* cascode gates at their taps (0.57, 0.15, 0.76 and 0.25 of VIN)
op
let r_tap_s1 = 0.1 / abs(i(vm1))
let r_tap_s2 = 0.1 / abs(i(vm2))
let r_tap_s3 = 0.1 / abs(i(vm3))
let r_tap_s4 = 0.1 / abs(i(vm4))
let share_s1 = 100 * (v(m1) - v(ct1)) / 0.1
let share_s2 = 100 * (v(m2) - v(cb2)) / 0.1
let share_s3 = 100 * (v(ct3) - v(m3)) / 0.1
let share_s4 = 100 * (v(cb4) - v(m4)) / 0.1

* cascode gates at the 1.98 V limit of their on state at VIN 3.3 V
* S1 and S3 against the rail, S2 and S4 against CB at its 0.35 V excursion
alter vc1 1.32
alter vc2 -0.33
alter vc3 3.28
alter vc4 1.63
op
let r_limit_s1 = 0.1 / abs(i(vm1))
let r_limit_s2 = 0.1 / abs(i(vm2))
let r_limit_s3 = 0.1 / abs(i(vm3))
let r_limit_s4 = 0.1 / abs(i(vm4))

* the same, for a tap ratio and swing that also meet 1.98 V at VIN 3.6 V
alter vc1 1.449
alter vc3 3.052
op
let r_ratio_s1 = 0.1 / abs(i(vm1))
let r_ratio_s3 = 0.1 / abs(i(vm3))

* carry the earlier figures into the last plot
let r_tap_s1 = op1.r_tap_s1
let r_tap_s2 = op1.r_tap_s2
let r_tap_s3 = op1.r_tap_s3
let r_tap_s4 = op1.r_tap_s4
let share_s1 = op1.share_s1
let share_s2 = op1.share_s2
let share_s3 = op1.share_s3
let share_s4 = op1.share_s4
let r_limit_s1 = op2.r_limit_s1
let r_limit_s2 = op2.r_limit_s2
let r_limit_s3 = op2.r_limit_s3
let r_limit_s4 = op2.r_limit_s4

let bound_s1 = 100 * (r_tap_s1 - r_limit_s1) / r_tap_s1
let bound_s2 = 100 * (r_tap_s2 - r_limit_s2) / r_tap_s2
let bound_s3 = 100 * (r_tap_s3 - r_limit_s3) / r_tap_s3
let bound_s4 = 100 * (r_tap_s4 - r_limit_s4) / r_tap_s4
let bound_ratio_s1 = 100 * (r_tap_s1 - r_ratio_s1) / r_tap_s1
let bound_ratio_s3 = 100 * (r_tap_s3 - r_ratio_s3) / r_tap_s3

echo "r_tap_s1_ohm = $&r_tap_s1"
echo "r_tap_s2_ohm = $&r_tap_s2"
echo "r_tap_s3_ohm = $&r_tap_s3"
echo "r_tap_s4_ohm = $&r_tap_s4"
echo "cascode_share_s1_pct = $&share_s1"
echo "cascode_share_s2_pct = $&share_s2"
echo "cascode_share_s3_pct = $&share_s3"
echo "cascode_share_s4_pct = $&share_s4"
echo "r_limit_s1_ohm = $&r_limit_s1"
echo "r_limit_s2_ohm = $&r_limit_s2"
echo "r_limit_s3_ohm = $&r_limit_s3"
echo "r_limit_s4_ohm = $&r_limit_s4"
echo "bound_s1_pct = $&bound_s1"
echo "bound_s2_pct = $&bound_s2"
echo "bound_s3_pct = $&bound_s3"
echo "bound_s4_pct = $&bound_s4"
echo "bound_ratio_s1_pct = $&bound_ratio_s1"
echo "bound_ratio_s3_pct = $&bound_ratio_s3"
.endc
.end
