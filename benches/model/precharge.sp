halver model: precharge and reference load after READY
* READY is latched and VOUT held at its level, as in steady regulation. The currents are
* taken from a transient, because a failed operating point would leave the latch undecided.

Vvin vin 0 {vin}
Vvout vout 0 {vo}
Vrefsrc refsrc 0 {vo}
Rref refsrc vref 100k

XPRE vin vout vref 0 ready rdyh nrdyh precharge
CR ready 0 5f
CH rdyh 0 5f
CN nrdyh 0 5f

.ic v(xpre.latched)={vin} v(xpre.latched_b)=0

.control
set num_threads=1
option method=gear
save v(ready) v(rdyh) i(vvin) i(vvout) i(vrefsrc)
tran 2n 3u 0 20n
rusage time
write precharge.raw v(ready) v(rdyh) i(vvin) i(vvout) i(vrefsrc)
.endc
.end
