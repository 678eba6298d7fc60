halver ratio change
* VIN falls from 3.3 V through V_dn to 2.6 V, holds, and rises back through V_up, at 10 uA.
.include spice/core.spice
.include spice/halver.spice

.param iload=10u vhigh=3.3 vlow=2.6

* supply ramps of 50 us, the fall from 2 us and the rise from 64 us after 10 us at VIN = 2.6 V
Vvin vin 0 pwl(0 {vhigh} 2u {vhigh} 52u {vlow} 62u {vlow} 112u {vhigh})
Vref vrefsrc 0 1.3
Rref vrefsrc vref 100k
Vclk clksrc 0 pulse(0 1.3 1u 5n 5n 495n 1u)
Rclk clksrc clk 1k

* external output capacitor and a load sink that saturates above 0.1 V
Cout vout 0 1n
Bload vout 0 i={iload}*min(1,max(0,v(vout)/0.1))

* MODE = 00 through the inputs' source impedance
Rmode1 mode1 0 1k
Rmode0 mode0 0 1k

Xdut vin vout vref clk 0 mode1 mode0 halver

* start at the end of a charged state at VIN = 3.3 V, as the regulation bench does, with S6 closed
.ic v(vout)=1.30 v(xdut.ct)={vhigh} v(xdut.cb)=1.30 v(xdut.at)={vhigh} v(xdut.ab)=1.30 v(xdut.ph)=0
+ v(xdut.xpre.latched)={vhigh} v(xdut.xpre.latched_b)=0
+ v(xdut.g6)={vhigh-1.1} v(xdut.g6c)={vhigh-1.1} v(xdut.xaxd.g6x)={vhigh} v(xdut.xaxd.ls)={vhigh} v(xdut.xaxd.lsb)=0

.control
set num_threads=1
option method=gear

* run through both ramps and 6 us beyond the rise
tran 1n 118u 0 50n
rusage time
write ratio_change.raw all
.endc
.end
