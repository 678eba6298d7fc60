* halver VIN sense

.subckt sense VIN VREF STROBE SREQ SUP SENSE STROBED VOUT GND

* divider, 119.6 MOhm for 27.6 nA at 3.3 V
* TAPDN sits at 1.30/2.90 of VIN and TAPUP at 1.30/3.05.
* The four top segments lie over an n-well tied to VIN. Their capacitance to the well then feeds the
* taps during a VIN ramp about as much as the lower segments' capacitance to the substrate drains
* them, so the taps follow the ramp however that capacitance moves with the corner. The short fifth
* segment on the substrate trims the balance.
XRT1 VIN NT1 VIN sky130_fd_pr__res_xhigh_po w=0.35 l=2276.56 $ 15.5 MOhm
XRT2 NT1 NT2 VIN sky130_fd_pr__res_xhigh_po w=0.35 l=2276.56 $ 15.5 MOhm
XRT3 NT2 NT3 VIN sky130_fd_pr__res_xhigh_po w=0.35 l=2276.56 $ 15.5 MOhm
XRT4 NT3 NT4 VIN sky130_fd_pr__res_xhigh_po w=0.35 l=2276.56 $ 15.5 MOhm
XRT5 NT4 TAPDN GND sky130_fd_pr__res_xhigh_po w=0.35 l=595.34 $ 4.05 MOhm
XRM TAPDN TAPUP GND sky130_fd_pr__res_xhigh_po w=0.35 l=387.69 $ 2.64 MOhm between the thresholds
XRB1 TAPUP NB1 GND sky130_fd_pr__res_xhigh_po w=0.35 l=1873.74 $ 12.7 MOhm
XRB2 NB1 NB2 GND sky130_fd_pr__res_xhigh_po w=0.35 l=1873.74 $ 12.7 MOhm
XRB3 NB2 NB3 GND sky130_fd_pr__res_xhigh_po w=0.35 l=1873.74 $ 12.7 MOhm
XRB4 NB3 GND GND sky130_fd_pr__res_xhigh_po w=0.35 l=1873.74 $ 12.7 MOhm

* tap capacitors, about 2 pF on each tap like the VREF filter, so that the comparator's kick moves
* both inputs alike
* Each pair is set for the least tap lag on a 14 mV/us VIN ramp, so it also carries the resistor,
* gate and wire capacitance on its tap.
* Top plates are on the taps, so the unmodelled bottom-plate capacitance lands on VIN or GND.
XCDNV TAPDN VIN sky130_fd_pr__cap_mim_m3_1 w=19.79 l=19.79
XCDNG TAPDN GND sky130_fd_pr__cap_mim_m3_1 w=24.40 l=24.40
XCUPV TAPUP VIN sky130_fd_pr__cap_mim_m3_1 w=21.93 l=21.93
XCUPG TAPUP GND sky130_fd_pr__cap_mim_m3_1 w=22.49 l=22.49

* delay every strobe by about 12 ns
* The regulation comparator has then decided before the sense evaluates. The delayed strobe also
* clocks the logic, so that the logic samples SENSE after the sense has decided, even at the narrow
* strobes of VOUT = 1.1 V just after READY. The resistor is of the kind that sets the strobe width,
* so the two track.
XMSIN STROBEB STROBE GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMSIP STROBEB STROBE VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XRDELAY STROBEB REQRC GND sky130_fd_pr__res_xhigh_po w=0.35 l=40 $ 0.27 MOhm into the receiver gates
XMRN SDEL REQRC GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L=6 limits crowbar current on the RC edge and carries most of the delay capacitance
XMRP SDEL REQRC VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ against the long NMOS for a mid-rail trip point

* delayed strobe for the logic
XMDSN STROBED SDELB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMDSP STROBED SDELB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, drives the logic input and its wire
XMDIN SDELB SDEL GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMDIP SDELB SDEL VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* strobe request, high only in delayed strobes that SREQ asks for
XMNAP1 SCLKB SDEL VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMNAP2 SCLKB SREQ VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMNAN1 SCLKB SREQ REQS GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMNAN2 REQS SDEL GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* sense clock buffers
XMB2N SCLK SCLKB GND GND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives both tail devices and six precharge gates
XMB2P SCLK SCLKB VOUT VOUT sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives both tail devices and six precharge gates

* tap select, SUPB low while SUP asks for V_up
XMS1N SUPB SUP GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMS1P SUPB SUP VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* clocked tail, both devices off between strobes
XMTAIL TAIL SCLK TAILS GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, well below the limiter's resistance
XMLIM TAILS SCLK GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ limits the tail current, yet regenerates within 5 ns of the sense clock

* tap select
* The passes sit in an n-well at TAPDN, the higher tap, so no junction forward-biases when the taps
* rise above VOUT at high VIN. A change of SUP moves the input gate by 67 mV and shares its charge
* with the 2 pF tap, which then recovers over tens of microseconds.
XMPDN INV SUP TAPDN TAPDN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15, since mismatch in its resistance turns the kick current into offset
XMPUP INV SUPB TAPUP TAPDN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMPDN, on while SUP is high
XMPR INR GND VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always on, so the VREF input sees the same series resistance
XMPX INR VOUT VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always off, matches the unselected pass

* input pair
XMINV DRAINV INV TAIL GND sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 8/1 for 1.7 mV of pair mismatch, one sigma
XMINR DRAINR INR TAIL GND sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches XMINV, own instance for its own mismatch draw

* cross-coupled latch
XMLNV OUTV OUTR DRAINV GND sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3 um2, since two thirds of its offset reaches the input, low Vt holds the pair in saturation longer
XMLNR OUTR OUTV DRAINR GND sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMLNV
XMLPV OUTV OUTR VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns on after the decision
XMLPR OUTR OUTV VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMLPV

* precharge
XMPDV DRAINV SCLK VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMPDR DRAINR SCLK VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMPOV OUTV SCLK VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMPOR OUTR SCLK VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* decision, OUTV against OUTR as in the regulation comparator
* XMSET conducts only once OUTR has fallen a threshold below OUTV, so a slow decision cannot
* glitch SENSE high.
XMSET SETB OUTV OUTR GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMSETP SETB SCLK VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMDUM DUMMY OUTR OUTV GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirrors XMSET so both outputs see one load
XMDUMP DUMMY SCLK VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirrors XMSETP

* decision latch, transparent while the sense clock is high
* SENSE then holds each decision until the next sense strobe, so the logic reads it at the end of
* the delayed strobe without a race against the precharge.
XMOUTP DSET SETB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMOUTN DSET SETB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMTGN DSET SCLK LATCH GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMTGP DSET SCLKB LATCH VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMLQN LATCHB LATCH GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMLQP LATCHB LATCH VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMKP1 KEEPP LATCHB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeper
XMKP2 LATCH SCLK KEEPP VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper off while the latch is transparent
XMKN2 LATCH SCLKB KEEPN GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper off while the latch is transparent
XMKN1 KEEPN LATCHB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeper
XMSOP SENSE LATCHB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, drives a logic input and its wire
XMSON SENSE LATCHB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* estimated wire loads
CwTAPDN TAPDN GND 5f $ estimated wire load
CwTAPUP TAPUP GND 5f $ estimated wire load
CwVREF VREF GND 5f $ estimated wire load
CwREQRC REQRC GND 1f $ estimated wire load
CwSCLK SCLK GND 3f $ estimated wire load
CwSUPB SUPB GND 1f $ estimated wire load
CwINV INV GND 1f $ estimated wire load
CwINR INR GND 1f $ estimated wire load
CwDRAINV DRAINV GND 1f $ estimated wire load
CwDRAINR DRAINR GND 1f $ estimated wire load
CwOUTV OUTV GND 0.5f $ estimated wire load
CwOUTR OUTR GND 0.5f $ estimated wire load
CwSENSE SENSE GND 2f $ estimated wire load
CwSTROBED STROBED GND 2f $ estimated wire load
CwLATCH LATCH GND 0.5f $ estimated wire load
.ends sense
