* halver top level

.include spice/ratio_logic.spice

.subckt halver VIN VOUT VREF CLK GND MODE1 MODE0
XPRE VIN VOUT VREF GND READY RDYH NRDYH precharge
XBIAS VIN GND B1 B2 B3 B4 B5 B6 bias
XPFM CLK LOW READY STROBE PH VOUT GND pfm
XCMP VOUT VREF STROBE LOW GND comparator
XSENSE VIN VREF STROBE SREQ SUP SENSE STROBED VOUT GND sense
XLOGIC STROBED PH READY SENSE MODE1 MODE0 LT LTB LB LP LX HT HTB HB HP HX HOLD SREQ SUP VOUT GND ratio_logic
XNOV PH READY LT LTB LB LP LX HT HTB HB HP HX HOLD ON1 ON1B ON2 ON3 ON3B ON4 ON4B
+ ON58 ON58B ON6 ON6B ON7 ON7B VOUT GND nonoverlap
XCORE VIN VOUT GND CT CB ON1 ON2 ON3 ON4 ON1B ON3B ON4B B1 B2 B3 B4 RDYH NRDYH core
XAXD ON58 ON58B ON6 ON6B ON7 ON7B VIN VOUT GND CB G5 G6 G6C G7 G8 RDYH NRDYH aux_drive
* S5's AT-side gate sits on B1, because with Caux fully discharged early in start-up AT stands
* near GND and B5 put 2.00 V from that gate to AT at VIN = 3.1 V (stress, slow_cold, preset start)
XAUX VIN VOUT GND CB AT AB G5 B1 G6 B6 G6C G7 G8 RDYH NRDYH aux_stage
.ends halver
