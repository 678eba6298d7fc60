* precharge with VIN reset and READY latch

.subckt precharge VIN VOUT VREF GND READY RDYH NRDYH

* derive a 5 nA bias from VREF
XMB pbias VREF bias_source bias_source sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for a low Vgs at 5 nA
XRB bias_source GND GND sky130_fd_pr__res_xhigh_po w=0.35 l=20000 $ 136 MOhm sets 5 nA
XPB pbias pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=4 for mirror matching
XPN nbias pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=4 for mirror matching
XNN nbias nbias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=4 for mirror matching

* tap VREF at 11/13
* Drawn as 13 equal units but simulated as two devices, because each res_xhigh_po instance is slow in ngspice.
XRDH VREF tap GND sky130_fd_pr__res_xhigh_po w=0.35 l=2000 $ 88 MOhm in all keeps the VREF load near 14 nA
XRDL tap GND GND sky130_fd_pr__res_xhigh_po w=0.35 l=11000
XCT tap GND sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF against kickback from the pair
CWtap tap GND 2f $ estimated wire load

* compare VOUT with the tap
XM1 mirror VOUT tail tail sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ area for offset
XM2 compare tap tail tail sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ area for offset
XL1 mirror mirror VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=2 for matching
XL2 compare mirror VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=2 for matching
XNT tail nbias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 nA idle tail
CWcompare compare GND 2f $ estimated wire load

* speed up the pair while the source runs
* The idle tail is only 5 nA, so about 0.5 uA is added whenever BELOW is high to keep the overshoot at READY small.
XRF tail boost GND sky130_fd_pr__res_xhigh_po w=0.35 l=81 $ 600 kOhm
XNF boost below GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* flag VOUT below the tap
XPY below compare VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNY below compare GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, the comparator low level is 0.3 to 0.8 V
CWbelow below GND 2f $ estimated wire load
XCB below VIN sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 45 fF holds the set path off while VIN returns

* set the source reference
XMR source_gate VREF source_reference source_reference sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for headroom at VIN = 2 V, small area to limit kick into VREF
XRS source_reference source_switch GND sky130_fd_pr__res_xhigh_po w=0.35 l=34 $ 250 kOhm for about 1.5 uA
XNS source_switch below GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPU source_gate below VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWsource source_gate GND 5f $ estimated wire load

* mirror the reference into VOUT
XPD source_gate source_gate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPS VOUT source_gate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 40 times the reference

* release the reset near VREF plus a pfet threshold
XP1 vin_good VREF VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long to set the release level
XNP vin_good nbias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 nA sink
XCP vin_good GND sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 45 fF outweighs coupling from VIN through the pfet gates

* invert with a high threshold
* A fast VIN drop can leave VIN_GOOD near 0.6 V, so the pull-down is kept weak to let RESET rise early when VIN returns.
XPR reset vin_good VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong
XNR reset vin_good GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak

* hold READY until the next reset
XPA latched_b latched VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, set and reset overdrive it
XNA latched_b latched GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, set and reset overdrive it
XPB2 latched latched_b VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, set and reset overdrive it
XNB2 latched latched_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears LATCHED early in the ramp, the set path still overdrives it
XNC latched reset GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC latched_b vin_good VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS2 set_middle reset VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS1 latched below set_middle VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWlatched latched GND 2f $ estimated wire load
CWlatched_b latched_b GND 2f $ estimated wire load

* bias the latch towards reset at power-up
* After a fast VIN drop LATCHED can keep about 0.4 V, so LATCHED_B is coupled to VIN to win when VIN returns.
* Both outputs are taken from LATCHED_B for the same reason.
XCL latched_b VIN sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 150 fF

* drive the VIN-level outputs
XPO2 RDYH latched_b VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO2 RDYH latched_b GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPO1 NRDYH RDYH VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide so NRDYH follows VIN from below 1 V
XNO1 NRDYH RDYH GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drive READY from VOUT
XPO3 READY NRDYH VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own n-well at VOUT
XNO3 READY NRDYH GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends precharge
