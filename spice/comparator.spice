* StrongARM latch comparator
.subckt comparator VOUT VREF STROBE LOW GND

* reference filter
XCREF VREF GND sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF with the 100 kOhm source

* clocked tail
XMTAIL TAIL STROBE TAILS GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, small strobe load
XMLIM TAILS VOUT GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=3 keeps the pair near weak inversion for gain ahead of the latch

* input pair
XMINV DRAINV VOUT TAIL GND sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/0.5 for the offset budget
XMINR DRAINR VREF TAIL GND sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XMINV, own instance for its own mismatch draw

* cross-coupled latch
XMLNV OUTV OUTR DRAINV GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt holds the pair in saturation longer
XMLNR OUTR OUTV DRAINR GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt holds the pair in saturation longer
XMLPV OUTV OUTR VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small, turns on after the decision
XMLPR OUTR OUTV VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small, turns on after the decision

* precharge
XMPDV DRAINV STROBE VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMPDR DRAINR STROBE VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMPOV OUTV STROBE VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMPOR OUTR STROBE VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* Sense OUTV against OUTR rather than against a fixed threshold. XMSET only conducts
* once OUTV leads OUTR by a threshold, so a slow or metastable decision cannot glitch LOW.
XMSET SETB OUTV OUTR GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMSETP SETB STROBE VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMDUM DUMMY OUTR OUTV GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirrors XMSET so both outputs see one load
XMDUMP DUMMY STROBE VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirrors XMSETP

* output inverter
XMOUTP LOW SETB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMOUTN LOW SETB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* estimated wire loads
CwOUTV OUTV GND 0.5f $ estimated wire load
CwOUTR OUTR GND 0.5f $ estimated wire load
CwLOW LOW GND 1f $ estimated wire load
.ends comparator
