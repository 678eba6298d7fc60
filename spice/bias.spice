* halver cascode bias taps

.subckt bias VIN GND B1 B2 B3 B4 B5 B6

* resistive string, 100 MOhm in all for 33 nA at 3.3 V
* taps at 0.76, 0.62, 0.57, 0.50, 0.25 and 0.15 of VIN
* B5 (0.62) is no longer loaded, since S5's AT-side gate moved to B1, and is to be merged back into
* its section when the bias is next changed.
XRS1 VIN B3 GND sky130_fd_pr__res_xhigh_po w=0.35 l=3528
XRS2A B3 B5 GND sky130_fd_pr__res_xhigh_po w=0.35 l=2058
XRS2B B5 B1 GND sky130_fd_pr__res_xhigh_po w=0.35 l=735
XRS3A B1 B6 GND sky130_fd_pr__res_xhigh_po w=0.35 l=1029
XRS3B B6 B4 GND sky130_fd_pr__res_xhigh_po w=0.35 l=3675
XRS4 B4 B2 GND sky130_fd_pr__res_xhigh_po w=0.35 l=1470
XRS5 B2 GND GND sky130_fd_pr__res_xhigh_po w=0.35 l=2205

* section capacitors, sized for under 40 mV of tap sag per phase change
* Each value also carries the gate networks and resistor capacitance that load the tap below it, so the
* capacitive division equals the resistive one and the taps follow the VIN ramp without lag.
* B5 and B6 feed static gates of about 10 fF, so each split pair is sized inversely to its resistors and
* in series keeps the value of the section it replaces.
XCS1 VIN B3 sky130_fd_pr__cap_mim_m3_1 w=64.60 l=64.60
XCS2A B3 B5 sky130_fd_pr__cap_mim_m3_1 w=81.67 l=81.67
XCS2B B5 B1 sky130_fd_pr__cap_mim_m3_1 w=136.75 l=136.75
XCS3A B1 B6 sky130_fd_pr__cap_mim_m3_1 w=109.66 l=109.66
XCS3B B6 B4 sky130_fd_pr__cap_mim_m3_1 w=57.96 l=57.96
XCS4 B4 B2 sky130_fd_pr__cap_mim_m3_1 w=90.24 l=90.24
XCS5 B2 GND sky130_fd_pr__cap_mim_m3_1 w=71.97 l=71.97

.ends bias
