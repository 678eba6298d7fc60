* Edge strobe and phase toggle
.subckt pfm CLK LOW READY STROBE PH VOUT GND

* clock complement
XMCKN CLKB CLK GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMCKP CLKB CLK VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* delay from the clock pin, so the delay capacitance is charged by the clock source
XRDELAY CLK CLKRC GND sky130_fd_pr__res_xhigh_po w=0.35 l=155 $ about 1.1 MOhm with the receiver gates sets the strobe width

* receiver, long channel for a small crowbar on the slow edge
XMRN DELAYEDB CLKRC GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L=6 limits crowbar current on the RC edge and centres the trip point
XMRP DELAYEDB CLKRC VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.5 against the long NMOS for a mid-rail trip point
XMRBN DELAYED DELAYEDB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMRBP DELAYED DELAYEDB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* exclusive OR as an AOI22, high while CLK and its delayed copy differ
XMXP1 XORM CLK VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMXP2 XORM DELAYED VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMXP3 STROBE CLKB XORM VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMXP4 STROBE DELAYEDB XORM VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMXN1 STROBE CLK XORA GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMXN2 XORA DELAYED GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMXN3 STROBE CLKB XORB GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMXN4 XORB DELAYEDB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* toggle clock phases
XMT1N TCLKB LOW GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMT1P TCLKB LOW VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMT2N TCLK TCLKB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMT2P TCLK TCLKB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* slow copy of the slave for the master input
* Feed the master through two extra gates, because with SLAVE direct the loop had one inverter
* and toggled a second time while both transmission gates were half on at a LOW edge.
XMD1N PHB PH GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L=0.5 for loop delay
XMD1P PHB PH VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L=0.5 for loop delay

* master latch, open while TCLK is low
XMM1N MASTER TCLKB PHB GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMM1P MASTER TCLK PHB VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMM2P1 MASTERB MASTER VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMM2P2 MASTERB READY VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMM2N1 MASTERB MASTER MASTERS GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMM2N2 MASTERS READY GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMM3P1 MASTERF MASTERB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMM3P2 MASTER TCLKB MASTERF VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMM3N1 MASTER TCLK MASTERG GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMM3N2 MASTERG MASTERB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* slave latch, open while TCLK is high
XMS1N SLAVE TCLK MASTERB GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMS1P SLAVE TCLKB MASTERB VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMS2N PH SLAVE GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMS2P PH SLAVE VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMS3P1 SLAVEF PH VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMS3P2 SLAVEF READY VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMS3P3 SLAVE TCLK SLAVEF VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMS3N1 SLAVE TCLKB SLAVEG GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMS3N2 SLAVEG PH SLAVEH GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMS3N3 SLAVEH READY GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* estimated wire loads
CwSTROBE STROBE GND 2f $ estimated wire load
CwPH PH GND 2f $ estimated wire load
CwCLKB CLKB GND 0.5f $ estimated wire load
CwDELAYED DELAYED GND 0.5f $ estimated wire load
.ends pfm
