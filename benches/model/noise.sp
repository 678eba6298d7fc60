halver model: noise of the trip point, estimate from .noise
* ngspice has no periodic noise analysis, so the comparator is linearised at its evaluation
* operating point (strobe high, inputs equal) and referred to its VREF input.
.options sparse

* comparator during a decision
Vsup vout 0 {vo}
Vstrobe strobe 0 {vo}
Vrefin vref 0 {vo}
XCMP vout vref strobe low 0 comparator

* reference filter, comparator in reset
Vrefsrc refsrc 0 {vo}
Rref refsrc vreff 100k
Vstrobe2 strobe2 0 0
XCMPF vout vreff strobe2 lowf 0 comparator

* poly resistor string of the bias taps
Vvinb vinb 0 {vin}
XB vinb 0 b1 b2 b3 b4 bias

.control
set num_threads=1
op
let bias_current = -i(vvinb)
let tap_b1 = v(b1)
echo "noise: bias_current = $&bias_current"
echo "noise: tap_b1 = $&tap_b1"
noise v(xcmp.outv, xcmp.outr) vrefin dec 10 1k 1g
wrdata comparator_noise.txt inoise_spectrum
noise v(vreff) vrefsrc dec 10 1 1g
let vref_total = noise4.onoise_total
echo "noise: vref_rms = $&vref_total"
noise v(b1) vvinb dec 10 0.01 1g
wrdata tap_noise.txt onoise_spectrum
let tap_total = noise6.onoise_total
echo "noise: tap_b1_rms = $&tap_total"
rusage time
.endc
.end
