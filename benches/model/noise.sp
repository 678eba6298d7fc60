halver model: noise of the trip point, estimate from .noise
* ngspice has no periodic noise analysis, so the comparator is linearised with its strobe at
* half the supply. The precharge devices then hold the drains of the input pair near VOUT,
* and the pair amplifies into them as it does at the start of a decision.
.options sparse

* comparator, strobe half on
Vsup vout 0 {vo}
Vstrobe strobe 0 {vo/2}
Vrefin vref 0 dc {vo} ac 1
XCMP vout vref strobe low 0 comparator

* reference filter with the precharge divider on it, comparator in reset
Vrefsrc refsrc 0 dc {vo} ac 1
Rref refsrc vreff 100k
Vstrobe2 strobe2 0 0
XCMPF vout vreff strobe2 lowf 0 comparator
Vvinp vinp 0 {vin}
XPRE vinp vout vreff 0 ready rdyh nrdyh precharge

* bias string, whose taps show whether the poly resistors make noise
Vvinb vinb 0 dc {vin} ac 1
XB vinb 0 b1 b2 b3 b4 b5 b6 bias

* thermal noise of the poly resistors
* The body of res_xhigh_po is a voltage-dependent resistor, which ngspice leaves silent in .noise.
* Each pair adds the thermal noise of one resistor and no conductance: a plain resistor of the
* same DC value beside a noiseless negative one. Both start at 1e15 Ohm and are set after the
* operating point.
Rnd vreff 0 1e15
Rcd vreff 0 -1e15 noisy=0
Rn1 vinb b3 1e15
Rc1 vinb b3 -1e15 noisy=0
Rn2 b3 b1 1e15
Rc2 b3 b1 -1e15 noisy=0
Rn3 b1 b4 1e15
Rc3 b1 b4 -1e15 noisy=0
Rn4 b4 b2 1e15
Rc4 b4 b2 -1e15 noisy=0
Rn5 b2 0 1e15
Rc5 b2 0 -1e15 noisy=0

.control
set num_threads=1
op
let drain = v(xcmp.drainv)
let string = -i(vvinb)
let tap_b1 = v(b1)
let r_divider = v(vreff) / ((v(refsrc) - v(vreff)) / 100k)
let r_1 = (v(vinb) - v(b3)) / string
let r_2 = (v(b3) - v(b1)) / string
let r_3 = (v(b1) - v(b4)) / string
let r_4 = (v(b4) - v(b2)) / string
let r_5 = v(b2) / string
echo "noise: comparator_drain = $&drain"
echo "noise: bias_current = $&string"
echo "noise: tap_b1 = $&tap_b1"
echo "noise: divider_resistance = $&r_divider"

* keep the values as strings, because each analysis makes a new current plot
let negative = -r_divider
set plaind = "$&r_divider"
set negatived = "$&negative"
let negative = -r_1
set plain1 = "$&r_1"
set negative1 = "$&negative"
let negative = -r_2
set plain2 = "$&r_2"
set negative2 = "$&negative"
let negative = -r_3
set plain3 = "$&r_3"
set negative3 = "$&negative"
let negative = -r_4
set plain4 = "$&r_4"
set negative4 = "$&negative"
let negative = -r_5
set plain5 = "$&r_5"
set negative5 = "$&negative"

* tap B1 with the kit's resistors alone
noise v(b1) vvinb dec 10 0.01 1g
wrdata tap_kit_noise.txt noise1.onoise_spectrum

* add the thermal noise of every poly resistor
alter rnd = $plaind
alter rcd = $negatived
alter rn1 = $plain1
alter rc1 = $negative1
alter rn2 = $plain2
alter rc2 = $negative2
alter rn3 = $plain3
alter rc3 = $negative3
alter rn4 = $plain4
alter rc4 = $negative4
alter rn5 = $plain5
alter rc5 = $negative5
noise v(b1) vvinb dec 10 0.01 1g
wrdata tap_noise.txt noise3.onoise_spectrum

* comparator input-referred and filtered reference
noise v(xcmp.drainv, xcmp.drainr) vrefin dec 10 1k 1g
wrdata comparator_noise.txt noise5.inoise_spectrum
noise v(vreff) vrefsrc dec 10 1 1g
let vref_total = noise8.onoise_total
echo "noise: vref_rms = $&vref_total"
rusage time
.endc
.end
