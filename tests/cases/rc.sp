Generated records: ngspice -b rc.sp writes rc.raw and rc_ascii.raw (RC network with a pulse source)
* The raw file tests run this deck in a scratch folder; no raw file is kept here.

Vvin vin 0 pulse(0 1 1u 10n 10n 1u 2u)
R1 vin mid 1k
X1 mid out ladder
C2 out 0 1n

.subckt ladder a b
R1 a n1 1k
C1 n1 0 1n
R2 n1 b 1k
.ends

.tran 50n 4u
.control
set num_threads=1
run
write rc.raw v(vin) v(mid) i(vvin) x1.n1 v(out)
set filetype=ascii
write rc_ascii.raw v(vin) v(mid) i(vvin) x1.n1 v(out)
.endc
.end
