* halver gate drive

.subckt gate_drive ON1 ON2 ON3 ON4 ON1B ON3B ON4B B1 B2 B3 B4 VIN VOUT GND
+ G1 G1C G2 G2C G3 G3C G4 G4C RDYH NRDYH

* S1 drivers, D1 low while S1 is closed
XPD1 D1 ON1 VOUT VOUT sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 10 ns edges into 1.7 pF
XND1 D1 ON1 GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD1X D1X ON1B VOUT VOUT sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND1X D1X ON1B GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* S1 rail-side gate, coupled and restored to VIN
XCC1 D1 G1 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF, 15 times the gate node, so G1 swings about 0.9 VOUT
XCC1X D1X G1X sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XPR1 G1 G1X VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um clamps G1X at the first phase A
XPR1X G1X G1 VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, as XPR1
* hold both nodes at VIN until READY
* The holds set the power-up state, so the pair cannot latch S1 on during the ramp and needs no
* restore resistors to VIN.
XPH1 G1 RDYH VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
XPH1X G1X RDYH VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04

* S1 cascode gate about B1, swing about 0.33 V
XCC1C D1 G1C sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
XCS1C G1C B1 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 $ ten times the cascode gate, so the mid node cannot bootstrap it
XR1C G1C B1 GND sky130_fd_pr__res_xhigh_po w=0.35 l=294

* S3 drivers, D3 high while S3 is closed
XPD3 D3 ON3B VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND3 D3 ON3B GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD3X D3X ON3 VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND3X D3X ON3 GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S3 rail-side gate, coupled and restored to VOUT
XCC3 D3 G3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCC3X D3X G3X sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XNR3 G3 G3X VOUT VOUT sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ deep n-well, p-well at VOUT
XNR3X G3X G3 VOUT VOUT sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold both nodes at VOUT until READY
XNH3 G3 NRDYH VOUT GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
XNH3X G3X NRDYH VOUT GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04

* S3 cascode gate about B3, swing about 0.33 V
XCC3C D3 G3C sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
XCS3C G3C B3 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XR3C G3C B3 GND sky130_fd_pr__res_xhigh_po w=0.35 l=294

* S2 direct drive, G2 low while S2 is closed
XPD2 G2 ON2 VOUT VOUT sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND2 G2 ON2 GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* S2 cascode gate about B2, swing about 0.45 V
XCC2C G2 G2C sky130_fd_pr__cap_mim_m3_1 w=15.18 l=15.18
XCS2C G2C B2 sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XR2C G2C B2 GND sky130_fd_pr__res_xhigh_po w=0.35 l=294

* S4 direct drive, G4 high while S4 is closed
XPD4 G4 ON4B VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND4 G4 ON4B GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S4 cascode gate about B4, swing about 0.45 V
XCC4C G4 G4C sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
XCS4C G4C B4 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XR4C G4C B4 GND sky130_fd_pr__res_xhigh_po w=0.35 l=294

.ends gate_drive
