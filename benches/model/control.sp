halver model: comparator, edge strobe, toggle and non-overlap energy, offset and delay
* Each block has its own supply source at VOUT. VREF first stands 30 mV low (high decisions,
* no phase change), then 30 mV high (a low decision and a phase change at every strobe), then
* 8 mV low and ramps up through the trip point at 4 mV/us.

Vsupc voutc 0 {vo}
Vsupp voutp 0 {vo}
Vsupn voutn 0 {vo}
Vready ready 0 {vo}

* clock through its source resistance, edges every 0.5 us from 0.25 us
Vclk clksrc 0 pulse(0 {vo} 250n 5n 5n 495n 1u)
Rclk clksrc clk 1k

Vrefsrc refsrc 0 pwl(0 {vo-0.03} 2.5u {vo-0.03} 2.51u {vo+0.03} 5u {vo+0.03} 5.01u {vo-0.008}
+ 6u {vo-0.008} 10u {vo+0.008})
Rref refsrc vref 100k

XCMP voutc vref strobe low 0 comparator
XPFM clk low ready strobe ph voutp 0 pfm
* 2:1 selection: the PH-low level charges through S1 and S2 with the auxiliary pair held,
* the PH-high level discharges through S3 and S4
XNOV ph ready voutn 0 0 0 voutn 0 voutn voutn 0 0 ready on1 on1b on2 on3 on3b on4 on4b
+ on58 on58b on6 on6b on7 on7b voutn 0 nonoverlap

* gate-drive inputs of the core, as in the control block testbench
CL1 on1 0 10f
CL2 on2 0 10f
CL3 on3 0 10f
CL4 on4 0 10f
CL1B on1b 0 10f
CL58B on58b 0 2f
CL3B on3b 0 10f
CL4B on4b 0 10f

.control
set num_threads=1
save v(vref) v(strobe) v(low) v(ph) v(voutc) i(vsupc) i(vsupp) i(vsupn)
tran 1n 10u 0 20n
rusage time
write control.raw v(vref) v(strobe) v(low) v(ph) v(voutc) i(vsupc) i(vsupp) i(vsupn)
.endc
.end
