halver stress
* Start-up to 3.6 V and a load step, at light load from rest by default. The rows stress_preset and
* stress_full run the same deck with the toggle preset to phase B and with the full load first.
.include spice/core.spice
.include spice/halver.spice

.param ifirst=0.5u isecond=10u
.param vout0=0 ph0=0 tstop=120u

Vvin vin 0 pwl(0 0 50u {vdd})
Vref vrefsrc 0 1.3
Rref vrefsrc vref 100k
Vclk clksrc 0 pulse(0 1.3 1u 5n 5n 495n 1u)
Rclk clksrc clk 1k
Cout vout 0 1n

* load step from the start-up load to the other one and back
* The steps come once start-up is over (VOUT settles within 62 us at 10 uA). At light load
* 40 us follow the last step, which holds the first packet after a long hold.
* The sink saturates above 0.1 V, as a transistor sink does. The last point is far out,
* because pwl() in a B source extrapolates its last slope.
Bload vout 0 i=min(1,max(0,v(vout)/0.1))*pwl(time, 0, {ifirst}, 65u, {ifirst}, 65.1u, {isecond}, 80u, {isecond}, 80.1u, {ifirst}, 1, {ifirst})

* MODE = 00 through the inputs' source impedance, so the ratio follows the VIN sense
Rmode1 mode1 0 1k
Rmode0 mode0 0 1k

Xdut vin vout vref clk 0 mode1 mode0 halver

* a preset start begins with VOUT charged and the toggle in phase B
.ic v(vout)={vout0} v(xdut.ph)={ph0}

* Each record is a run of its own, because the logic's co-simulation cannot be restarted by
* a reset within one ngspice run.
.csparam tstop={tstop}

.control
set num_threads=1
option method=gear
tran 1n $&tstop 0 50n uic
rusage time
write stress.raw all
.endc
.end
