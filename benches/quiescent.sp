halver quiescent
* No load: the converter idles on its own consumption, one cycle in about 250 us.
* VOUT starts just below VREF and Cfly as at the end of phase A, so that the first B-to-A transition comes early and
* the record holds one whole cycle after it.
.include spice/core.spice
.include spice/halver.spice

* VIN starts at the VOUT level so that no well diode discharges VOUT
Vvin vin 0 pwl(0 1.3 1u {vdd})
Vref vrefsrc 0 1.3
Rref vrefsrc vref 100k
Vclk clksrc 0 pulse(0 1.3 1u 5n 5n 495n 1u)
Rclk clksrc clk 1k
Cout vout 0 1n

Xdut vin vout vref clk 0 halver

.ic v(vout)=1.29 v(xdut.ct)={vdd-1.29} v(xdut.cb)=1.29

.control
set num_threads=1
option method=gear
tran 1n 420u 0 20n uic
let ph = v(xdut.ph)
let low = v(xdut.low)
write quiescent.raw v(vin) i(vvin) v(vout) ph low
.endc
.end
