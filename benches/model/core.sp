halver model: core charge per phase change and stack on-resistance
* VIN and VOUT are held by sources, so each phase change moves exactly one packet of
* Cfly (VIN - 2 VOUT) and the rest of the source charge is overhead. The phases come from
* sources through 1 kOhm, with the bottom plate 3 ns ahead of the top plate.

* supplies, the bias block on its own source
Vvin vin 0 {vin}
Vvinb vinb 0 {vin}
Vvout vout 0 {vo}
Vrdyh rdyh 0 {vin}
Vnrdyh nrdyh 0 0

* phases, written by the model bench
Von1 s1 0 pwl(PWL_ON1)
Von2 s2 0 pwl(PWL_ON2)
Von3 s3 0 pwl(PWL_ON3)
Von4 s4 0 pwl(PWL_ON4)
Von1b s1b 0 pwl(PWL_ON1B)
Von3b s3b 0 pwl(PWL_ON3B)
Von4b s4b 0 pwl(PWL_ON4B)
R1 s1 on1 1k
R2 s2 on2 1k
R3 s3 on3 1k
R4 s4 on4 1k
R1b s1b on1b 1k
R3b s3b on3b 1k
R4b s4b on4b 1k

* probe sinks on CT and CB for the on-resistance of the closed stacks
Ict ct 0 pwl(PWL_PROBE)
Icb cb 0 pwl(PWL_PROBE)

XB vinb 0 b1 b2 b3 b4 b5 b6 bias
XC vin vout 0 ct cb on1 on2 on3 on4 on1b on3b on4b b1 b2 b3 b4 rdyh nrdyh core

* start at the end of a phase B, as the regulation testbench does
.ic v(ct)={vo} v(cb)=0

.control
set num_threads=1
option method=gear
save v(ct) v(cb) i(vvin) i(vvinb) i(vvout)
tran 1n TRAN_STOP 0 20n
rusage time
write core.raw v(ct) v(cb) i(vvin) i(vvinb) i(vvout)
.endc
.end
