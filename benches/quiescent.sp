halver quiescent
* No load: the converter idles on its own consumption, one cycle in about 250 us, so the record
* is long enough for two whole cycles after the first B-to-A transition.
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

.ic v(vout)=1.3

.control
set num_threads=1
option method=gear
tran 1n 700u 0 20n uic
let ph = v(xdut.ph)
let low = v(xdut.low)
write quiescent.raw v(vin) i(vvin) v(vout) ph low
.endc
.end
