* halver core

.subckt core VIN VOUT GND CT CB ON1 ON2 ON3 ON4 ON1B ON3B ON4B B1 B2 B3 B4 RDYH NRDYH
XPS VIN VOUT GND CT CB G1 G1C G2 G2C G3 G3C G4 G4C RDYH NRDYH power_stage
XGD ON1 ON2 ON3 ON4 ON1B ON3B ON4B B1 B2 B3 B4 VIN VOUT GND G1 G1C G2 G2C G3 G3C G4 G4C RDYH NRDYH gate_drive
.ends core
