* halver power stage

.subckt power_stage VIN VOUT GND CT CB G1 G1C G2 G2C G3 G3C G4 G4C RDYH NRDYH

* S1 VIN to CT, pfet stack
* rail-side device sees only about 1.1 V of coupled drive, so it is wide;
* 1 kOhm for the stack at slow_cold, twice the S2 stack
XP1A M1 G1 VIN VIN sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.63 pd=23.2 ps=29.0
* cascode in its own n-well at M1, drive 1.3 to 1.8 V
XP1B CT G1C M1 M1 sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.9 pd=19.2 ps=24.0

* S2 CB to VOUT, pfet stack at half the S1 resistance
XP2A M2 G2 VOUT VOUT sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.67 pd=45.8 ps=52.6
* cascode in its own n-well at M2
XP2B CB G2C M2 M2 sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.67 pd=45.8 ps=52.6

* S3 CT to VOUT, nfet stack in deep n-well
* p-well of the rail-side device at VOUT
XN3A M3 G3 VOUT VOUT sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
* cascode p-well at M3
XN3B CT G3C M3 M3 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

* S4 CB to GND, nfet stack at half the S3 resistance
XN4A M4 G4 GND GND sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.2 ps=21.2
* cascode in deep n-well, p-well at M4
XN4B CB G4C M4 M4 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.2 ps=21.2

* flying capacitor, 16 units of 1.25 pF, bottom plate (c1) on CB
XCF CT CB sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=16
* bottom plate to substrate, metal3 over field; the kit models none
CWCB CB GND 150f

* park CT at VIN/2 and CB at GND before READY
* 2 x 1 MOhm sets CT ratiometrically with a 10 us time constant on Cfly
XPCT PCTH RDYH VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
XRCTH PCTH CT GND sky130_fd_pr__res_xhigh_po w=0.35 l=147
XRCTL CT PCTL GND sky130_fd_pr__res_xhigh_po w=0.35 l=147
XNCT PCTL NRDYH GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
XNCB CB NRDYH GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
CWCT CT GND 20f
CWM1 M1 GND 15f
CWM2 M2 GND 15f
CWM3 M3 GND 10f
CWM4 M4 GND 10f

.ends power_stage
