* halver power stage

.subckt power_stage VIN VOUT GND CT CB G1 G1C G2 G2C G3 G3C G4 G4C RDYH NRDYH

* S1 VIN to CT, pfet stack
XP1A M1 G1 VIN VIN sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.63 pd=23.2 ps=29.0 $ wide for about 1.1 V of coupled drive, 1 kOhm stack at slow_cold
XP1B CT G1C M1 M1 sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.9 pd=19.2 ps=24.0 $ own n-well at M1, drive 1.3 to 1.8 V

* S2 CB to VOUT, pfet stack
XP2A M2 G2 VOUT VOUT sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.67 pd=45.8 ps=52.6 $ half the S1 stack resistance
XP2B CB G2C M2 M2 sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.67 pd=45.8 ps=52.6 $ own n-well at M2

* S3 CT to VOUT, nfet stack in deep n-well
XN3A M3 G3 VOUT VOUT sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ p-well at VOUT
XN3B CT G3C M3 M3 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ p-well at M3

* S4 CB to GND, nfet stack
XN4A M4 G4 GND GND sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.2 ps=21.2 $ half the S3 stack resistance
XN4B CB G4C M4 M4 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.2 ps=21.2 $ deep n-well, p-well at M4

* flying capacitor, bottom plate on CB
XCF CT CB sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=16 $ 16 units of 1.25 pF

* park CT at VIN/2 and CB at GND before READY
XPCT PCTH RDYH VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
XRCTH PCTH CT GND sky130_fd_pr__res_xhigh_po w=0.35 l=147 $ 1 MOhm, ratiometric park with a 10 us time constant on Cfly
XRCTL CT PCTL GND sky130_fd_pr__res_xhigh_po w=0.35 l=147 $ 1 MOhm
XNCT PCTL NRDYH GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
XNCB CB NRDYH GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends power_stage
