halver stack on-resistance
* The S1 stack with its driven cascode against the same stack with the cascode gate tied to its tap.

Vvin vin 0 {vdd}
Vvout vout 0 1.3
Vrdyh rdyh 0 {vdd}
Vnrdyh nrdyh 0 0

* phase inputs through a source impedance
Vph phsrc 0 pulse(0 1.3 1u 2n 2n 498n 1u)
Vphb phbsrc 0 pulse(1.3 0 1u 2n 2n 498n 1u)
Rph phsrc on1 1k
Rphb phbsrc on1b 1k
Voff off 0 0
Von on 0 1.3

* bias taps and two gate drives, one for each stack
XB vin 0 b1 b2 b3 b4 bias
XGDD on1 off off off on1b on on b1 b2 b3 b4 vin vout 0 g1d g1cd g2d g2cd g3d g3cd g4d g4cd rdyh nrdyh gate_drive
XGDS on1 off off off on1b on on b1 b2 b3 b4 vin vout 0 g1s g1cs g2s g2cs g3s g3cs g4s g4cs rdyh nrdyh gate_drive

* stacks, sized as S1 in the power stage
Vsd vin vind 0
XD1A md g1d vind vind sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.63 pd=23.2 ps=29.0
XD1B ctd g1cd md md sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.9 pd=19.2 ps=24.0
Vss vin vins 0
XS1A ms g1s vins vins sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.63 pd=23.2 ps=29.0
XS1B cts b1 ms ms sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.9 pd=19.2 ps=24.0

* CT returns to VOUT while the stack is open
Rld ctd vout 10k
Cld ctd 0 1p
Rls cts vout 10k
Cls cts 0 1p

.control
set num_threads=1
option method=gear
tran 1n 12u 0 2n uic

* average drop and current over three late on-phases
let vdd_drop = v(vind) - v(ctd)
let vds_drop = v(vins) - v(cts)
let id = i(vsd)
let is = i(vss)
meas tran dropd avg vdd_drop from=9.05u to=9.45u
meas tran dropd2 avg vdd_drop from=10.05u to=10.45u
meas tran dropd3 avg vdd_drop from=11.05u to=11.45u
meas tran currd avg id from=9.05u to=9.45u
meas tran currd2 avg id from=10.05u to=10.45u
meas tran currd3 avg id from=11.05u to=11.45u
meas tran drops avg vds_drop from=9.05u to=9.45u
meas tran drops2 avg vds_drop from=10.05u to=10.45u
meas tran drops3 avg vds_drop from=11.05u to=11.45u
meas tran currs avg is from=9.05u to=9.45u
meas tran currs2 avg is from=10.05u to=10.45u
meas tran currs3 avg is from=11.05u to=11.45u
let ron_driven = (dropd + dropd2 + dropd3) / (currd + currd2 + currd3)
let ron_static = (drops + drops2 + drops3) / (currs + currs2 + currs3)
let reduction = 100 * (ron_static - ron_driven) / ron_static
echo "ron_driven_ohm = $&ron_driven"
echo "ron_static_ohm = $&ron_static"
echo "reduction = $&reduction"
.endc
.end
