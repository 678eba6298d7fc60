halver model: flying capacitor and plate capacitances
* Every switch is open, and sources hold CT and CB. A 1 MHz signal on one plate at a time
* gives Cfly from the other plate's current, and the plate's own capacitance to every
* other node from its own current.

Vvin vin 0 {vin}
Vvout vout 0 {vo}
Vrdyh rdyh 0 {vin}
Vnrdyh nrdyh 0 0
Von on 0 0
Voff off 0 {vo}
Vct ct 0 dc {vo+0.4} ac 1
Vcb cb 0 dc {vo/2} ac 0

XB vin 0 b1 b2 b3 b4 b5 b6 bias
XC vin vout 0 ct cb on on on on off off off b1 b2 b3 b4 rdyh nrdyh core

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_top_total = abs(imag(i(vct))) / (2 * pi * 1e6)
let c_fly_from_top = abs(imag(i(vcb))) / (2 * pi * 1e6)
alter vct ac = 0
alter vcb ac = 1
ac lin 1 1meg 1meg
let c_bottom_total = abs(imag(i(vcb))) / (2 * pi * 1e6)
let c_fly_from_bottom = abs(imag(i(vct))) / (2 * pi * 1e6)
let c_top_total = ac1.c_top_total
let c_fly_from_top = ac1.c_fly_from_top
rusage time
echo "ac: c_top_total = $&c_top_total"
echo "ac: c_fly_from_top = $&c_fly_from_top"
echo "ac: c_bottom_total = $&c_bottom_total"
echo "ac: c_fly_from_bottom = $&c_fly_from_bottom"
.endc
.end
