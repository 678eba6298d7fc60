halver startup
* VIN ramps from 0 in 50 us with the full load on VOUT.
.include spice/core.spice
.include spice/halver.spice

.param iload=10u

Vvin vin 0 pwl(0 0 50u {vdd})
Vref vrefsrc 0 1.3
Rref vrefsrc vref 100k
Vclk clksrc 0 pulse(0 1.3 1u 5n 5n 495n 1u)
Rclk clksrc clk 1k
Cout vout 0 1n
* load sink that saturates above 0.1 V, as a transistor sink does
Bload vout 0 i={iload}*min(1,max(0,v(vout)/0.1))

* MODE = 00 through the inputs' source impedance, so the ratio follows the VIN sense
Rmode1 mode1 0 1k
Rmode0 mode0 0 1k

Xdut vin vout vref clk 0 mode1 mode0 halver

.control
set num_threads=1
option method=gear
save v(vin) v(vout) v(xdut.ready) v(xdut.ph) v(xdut.on4) v(xdut.on58)

* stop at 120 us when VOUT has stayed in its window since 70 us, else run on to 250 us
stop when time > 120u
tran 1n 250u 0 50n uic
let late = time ge 70e-6
let lowest = vecmin(v(vout) + 10 * (1 - late))
let highest = vecmax(v(vout) * late)
let settled = 0
if lowest > 1.24
  if highest < 1.36
    let settled = 1
  end
end
delete all
if settled = 0
  resume
end
* report the CPU time of the transient
rusage time
let last = time[length(time) - 1]
echo "startup: record ends at $&last s"
let on4 = v(xdut.on4)
let on58 = v(xdut.on58)
write startup.raw v(vin) v(vout) v(xdut.ready) v(xdut.ph) on4 on58
.endc
.end
