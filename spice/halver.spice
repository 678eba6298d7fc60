* halver top level

.subckt halver VIN VOUT VREF CLK GND
XPRE VIN VOUT VREF GND READY RDYH NRDYH precharge
XBIAS VIN GND B1 B2 B3 B4 bias
XPFM CLK LOW READY STROBE PH VOUT GND pfm
XCMP VOUT VREF STROBE LOW GND comparator
XNOV PH READY ON1 ON2 ON3 ON4 ON1B ON2B ON3B ON4B VOUT GND nonoverlap
XCORE VIN VOUT GND CT CB ON1 ON2 ON3 ON4 ON1B ON3B ON4B B1 B2 B3 B4 RDYH NRDYH core
.ends halver
