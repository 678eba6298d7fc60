* Upper level for the stress netlist tests
.subckt halver vin vout ph vss
xs1 vin ct g1 g1c vin stack w=2
xinv ph phb vout vss inverter ; drives the cascode gate
Cct ct vss 20p
.ends halver
