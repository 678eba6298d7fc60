halver stack on-resistance
* The S1 stack with its driven cascode against the same stack with the cascode gate on a quiet tap.

Vvin vin 0 {vdd}
Vvout vout 0 1.3

* hold the restore pairs at their off levels for the first microsecond, as before READY
Vrdyh rdyh 0 pwl(0 0 1u 0 1.002u {vdd})
Vnrdyh nrdyh 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)

* phases of 1.5 us as at full load, then phase A held for 21 us
* S1 closes at 2.02, 5.02 and 8.02 us, S3 in between, with 20 ns of dead time
Vph1 ph1src 0 pwl(0 0 2.02u 0 2.022u 1.3 3.5u 1.3 3.502u 0 5.02u 0 5.022u 1.3 6.5u 1.3 6.502u 0 8.02u 0 8.022u 1.3)
Vph1b ph1bsrc 0 pwl(0 1.3 2.02u 1.3 2.022u 0 3.5u 0 3.502u 1.3 5.02u 1.3 5.022u 0 6.5u 0 6.502u 1.3 8.02u 1.3 8.022u 0)
Vph3 ph3src 0 pwl(0 0 1.02u 0 1.022u 1.3 2u 1.3 2.002u 0 3.52u 0 3.522u 1.3 5u 1.3 5.002u 0 6.52u 0 6.522u 1.3 8u 1.3 8.002u 0)
Vph3b ph3bsrc 0 pwl(0 1.3 1.02u 1.3 1.022u 0 2u 0 2.002u 1.3 3.52u 1.3 3.522u 0 5u 0 5.002u 1.3 6.52u 1.3 6.522u 0 8u 0 8.002u 1.3)
Rph1 ph1src on1 1k
Rph1b ph1bsrc on1b 1k
Rph3 ph3src on3 1k
Rph3b ph3bsrc on3b 1k
Voff off 0 0
Von on 0 1.3

* bias taps: one for each gate drive, and a quiet one for the static cascode gate
XBD vin 0 b1d b2d b3d b4d b5d b6d bias
XBX vin 0 b1x b2x b3x b4x b5x b6x bias
XBS vin 0 b1s b2s b3s b4s b5s b6s bias

* gate drives, S1 and S3 switching, S2 and S4 open
XGDD on1 off on3 off on1b on3b on b1d b2d b3d b4d vin vout 0 g1d g1cd g2d g2cd g3d g3cd g4d g4cd rdyh nrdyh gate_drive
XGDS on1 off on3 off on1b on3b on b1x b2x b3x b4x vin vout 0 g1s g1cs g2s g2cs g3s g3cs g4s g4cs rdyh nrdyh gate_drive

* stacks, sized as S1 in the power stage
Vsd vin vind 0
XD1A md g1d vind vind sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.63 pd=23.2 ps=29.0
XD1B ctd g1cd md md sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.9 pd=19.2 ps=24.0
Vss vin vins 0
XS1A ms g1s vins vins sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.63 pd=23.2 ps=29.0
XS1B cts b1s ms ms sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.9 pd=19.2 ps=24.0
Cmd md 0 15f
Cms ms 0 15f

* charge packet: CB steps to VOUT 20 ns before S1 closes, so CT starts from 2 VOUT
* 470 Ohm is the S2 stack just after it closes (typical), 20 pF the flying capacitor
Vcb cbsrc 0 pwl(0 0 2u 0 2.002u 1.3 3.51u 1.3 3.512u 0 5u 0 5.002u 1.3 6.51u 1.3 6.512u 0 8u 0 8.002u 1.3)
Rcbd cbsrc cbd 470
Cfd ctd cbd 20p
Rcbs cbsrc cbs 470
Cfs cts cbs 20p

* CT returns to VOUT in phase B and carries 190 uA through a held phase A
Rld ctd vout 10k
Cld ctd 0 20f
Rls cts vout 10k
Cls cts 0 20f

.control
set num_threads=1
option method=gear
tran 1n 29.1u 0 2n
rusage time

let dropd = v(vind) - v(ctd)
let drops = v(vins) - v(cts)
let currd = i(vsd)
let currs = i(vss)

* packet: drop and charge over the first 150 ns after S1 closes at 8.02 us
meas tran packet_drop_driven integ dropd from=8.02u to=8.17u
meas tran packet_charge_driven integ currd from=8.02u to=8.17u
meas tran packet_drop_static integ drops from=8.02u to=8.17u
meas tran packet_charge_static integ currs from=8.02u to=8.17u
meas tran packet_peak_driven max currd from=8.02u to=8.17u

* held: average drop and current 20 us after S1 closed
meas tran held_drop_driven avg dropd from=28.02u to=29.02u
meas tran held_current_driven avg currd from=28.02u to=29.02u
meas tran held_drop_static avg drops from=28.02u to=29.02u
meas tran held_current_static avg currs from=28.02u to=29.02u

* refuse a figure from a stack that did not close
let packet_current_driven = packet_charge_driven / 150n
let packet_current_static = packet_charge_static / 150n
let closed = 1
if packet_current_driven < 100u
  let closed = 0
end
if packet_current_static < 100u
  let closed = 0
end
if held_current_driven < 100u
  let closed = 0
end
if held_current_static < 100u
  let closed = 0
end

let ron_packet_driven = packet_drop_driven / packet_charge_driven
let ron_packet_static = packet_drop_static / packet_charge_static
let ron_held_driven = held_drop_driven / held_current_driven
let ron_held_static = held_drop_static / held_current_static
let reduction_packet = 100 * (ron_packet_static - ron_packet_driven) / ron_packet_static
let reduction_held = 100 * (ron_held_static - ron_held_driven) / ron_held_static
let reduction = reduction_packet
if reduction_held < reduction_packet
  let reduction = reduction_held
end
let packet_peak = 1e6 * packet_peak_driven
if closed = 0
  echo "error: a stack carried less than 100 uA in a measurement window, so no figure is printed"
  quit
end
echo "packet_peak_ua = $&packet_peak"
echo "ron_packet_driven_ohm = $&ron_packet_driven"
echo "ron_packet_static_ohm = $&ron_packet_static"
echo "ron_held_driven_ohm = $&ron_held_driven"
echo "ron_held_static_ohm = $&ron_held_static"
echo "reduction_packet = $&reduction_packet"
echo "reduction_held = $&reduction_held"
echo "reduction = $&reduction"
.endc
.end
