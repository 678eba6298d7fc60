Stress netlist test deck with one top-level instance of halver
.include halver.spice

Vvin vin 0 3.6
Vph ph 0 0
* The control block names a subcircuit that must not be taken for the device under test
XDUT vin vout ph 0 HALVER
Cout vout 0 1n
.control
xdut2 a b halver
.endc
.end
