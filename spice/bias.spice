* halver cascode bias taps

.subckt bias VIN GND B1 B2 B3 B4

* resistive string, 100 MOhm in all for 33 nA at 3.3 V
* taps at 0.76, 0.57, 0.25 and 0.15 of VIN
XRS1 VIN B3 GND sky130_fd_pr__res_xhigh_po w=0.35 l=3528
XRS2 B3 B1 GND sky130_fd_pr__res_xhigh_po w=0.35 l=2793
XRS3 B1 B4 GND sky130_fd_pr__res_xhigh_po w=0.35 l=4704
XRS4 B4 B2 GND sky130_fd_pr__res_xhigh_po w=0.35 l=1470
XRS5 B2 GND GND sky130_fd_pr__res_xhigh_po w=0.35 l=2205

* section capacitors, sized for under 40 mV of tap sag per phase change
* Each value also carries the gate networks and resistor capacitance that load the tap below it, so the
* capacitive division equals the resistive one and the taps follow the VIN ramp without lag.
XCS1 VIN B3 sky130_fd_pr__cap_mim_m3_1 w=64.60 l=64.60
XCS2 B3 B1 sky130_fd_pr__cap_mim_m3_1 w=70.08 l=70.08
XCS3 B1 B4 sky130_fd_pr__cap_mim_m3_1 w=51.21 l=51.21
XCS4 B4 B2 sky130_fd_pr__cap_mim_m3_1 w=90.24 l=90.24
XCS5 B2 GND sky130_fd_pr__cap_mim_m3_1 w=71.97 l=71.97

.ends bias
