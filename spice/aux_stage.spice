* halver auxiliary stage

.subckt aux_stage VIN VOUT GND CB AT AB G5 G5C G6 G6B G6C G7 G8 RDYH NRDYH

* S5 CB to AT, nfet stack of three
* The CB-side device keeps its p-well at GND, because CB (step 1a) and its mid node (2:1 phase B) each
* forward-bias a well tied to them. With its gate at VOUT it conducts only once S3 pulls CB down.
XN5A M5A G5 CB GND sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.2 ps=21.2 $ deep n-well, p-well at GND, about 1 V of drive at J
XN5B M5B VOUT M5A M5A sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.2 ps=21.2 $ deep n-well at VIN, p-well at M5A, gate static at VOUT
XN5C AT G5C M5B M5B sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ deep n-well at VIN, p-well at M5B, gate static at 0.57 VIN (B1), within 1.98 V of AT at J or at GND up to VIN 3.2 V

* S6 VIN to AT, pfet stack of three
XP6A M6A G6 VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=9.2 ps=17.2 $ L=0.25 against leakage while S6 is open, R6 may be several kOhm
XP6B M6B G6B M6A M6A sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=9.2 ps=17.2 $ own n-well at M6A, gate static at VIN/2, L as XP6A so the two share the off-state drop
XP6C AT G6C M6B M6B sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.2 ps=17.2 $ own n-well at M6B, gate follows G6 while closed and sits at GND while open

* S7 AB to VOUT, pfet stack
XP7A M7 G7 VOUT VOUT sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.63 pd=23.2 ps=29.0 $ R7 well under 0.3 R6
XP7B AB GND M7 M7 sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.63 pd=23.2 ps=29.0 $ own n-well at M7, gate static at GND

* S8 AB to GND, nfet stack as S4
XN8A M8 G8 GND GND sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.2 ps=21.2
XN8B AB VOUT M8 M8 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.2 ps=21.2 $ deep n-well, p-well at M8, gate static at VOUT

* clamp the S6 AT-side gate to a threshold above AT
* Early in start-up Caux can enter phase 2 short of its charge, and S8 then drops AT faster than the
* gate latch pulls G6C down, which put 2.16 V from gate to drain on XP6C (stress, slow_cold, preset
* start). The clamp conducts only while G6C stands more than a threshold above AT.
XNCL6 G6C G6C AT AT sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04 $ deep n-well, p-well at AT

* auxiliary capacitor, bottom plate on AB
XCA AT AB sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=8 $ 8 units of 1.25 pF
* metal3 bottom plate over field oxide, about 9 aF/um2 on 4940 um2 with the fringe
CWAB AB GND 55f $ estimated bottom-plate load
CWAT AT GND 5f $ estimated wire load

* park AT and hold AB at GND before READY
* AT sits a little above VIN/2, because the AT-side gate of S6 is held at VIN until READY.
XPAT PATH RDYH VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XRATH PATH AT GND sky130_fd_pr__res_xhigh_po w=0.35 l=66 $ 0.45 MOhm above 0.55 MOhm parks AT near 0.55 VIN
XRATL AT PATL GND sky130_fd_pr__res_xhigh_po w=0.35 l=81 $ 0.55 MOhm
XNAT PATL NRDYH GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
XNAB AB NRDYH GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends aux_stage
