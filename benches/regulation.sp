halver regulation
* Starts near steady state and measures mean, ripple and efficiency over whole cycles.
.include spice/core.spice
.include spice/halver.spice

.param iload=5u
.csparam iload={iload}

* supply, reference and clock through their source impedances
* VIN starts at the VOUT level so that no well diode discharges VOUT
Vvin vin 0 pwl(0 1.3 1u {vdd})
Vref vrefsrc 0 1.3
Rref vrefsrc vref 100k
Vclk clksrc 0 pulse(0 1.3 1u 5n 5n 495n 1u)
Rclk clksrc clk 1k

* external output capacitor
Cout vout 0 1n
* load sink that saturates above 0.1 V, as a transistor sink does
Bload vout 0 i={iload}*min(1,max(0,v(vout)/0.1))

Xdut vin vout vref clk 0 halver

.ic v(vout)=1.3

.control
set num_threads=1
option method=gear

* run long enough for whole cycles after 20 us; a light-load cycle at 3.6 V lasts about 60 us
let tstop = 50u
if iload < 2e-6
  let tstop = 180u
end
tran 1n $&tstop 0 20n uic
let ph = v(xdut.ph)
let low = v(xdut.low)
write regulation.raw v(vin) i(vvin) v(vout) ph low
.endc
.end
