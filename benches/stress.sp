halver stress
* Start-up to 3.6 V and a load step, three times: light load from either toggle state, then full load.
.include spice/core.spice
.include spice/halver.spice

.param ilight=0.5u iheavy=10u
.param ifirst=0.5u isecond=10u
.param vout0=0 ph0=0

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

* the second start-up begins with VOUT charged and the toggle in phase B
.ic v(vout)={vout0} v(xdut.ph)={ph0}

.control
set num_threads=1
option method=gear

* light load, toggle from rest, through start-up and both steps
tran 1n 120u 0 50n uic
rusage time
write stress.raw all

* light load, toggle preset to phase B, through start-up and the first step
alterparam vout0=0.6
alterparam ph0=0.6
reset
tran 1n 70u 0 50n uic
rusage time
write stress_2.raw all

* full load during the ramp, through start-up and the first step
alterparam vout0=0
alterparam ph0=0
alterparam ifirst=10u
alterparam isecond=0.5u
reset
tran 1n 75u 0 50n uic
rusage time
write stress_3.raw all
.endc
.end
