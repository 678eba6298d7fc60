* Non-overlap generator
.subckt nonoverlap PH READY LT LTB LB LP LX HT HTB HB HP HX HOLD ON1 ON1B ON2 ON3 ON3B ON4 ON4B
+ ON58 ON58B ON6 ON6B ON7 ON7B VOUT GND

* phase select
XMPHN PHB PH GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMPHP PHB PH VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* window A request, its output is the early complement
XMARP1 WEAB PHB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMARP2 WEAB READY VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMARP3 WEAB OKA VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMARN1 WEAB PHB REQA1 GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMARN2 REQA1 READY REQA2 GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMARN3 REQA2 OKA GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* window A, early
XMABN WEA WEAB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMABP WEA WEAB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* delay the late window behind the early one
XRABT WEA WEAD GND sky130_fd_pr__res_xhigh_po w=0.35 l=150 $ RC with the gate below gives the bottom-to-top margin
XMATP1 WLAB WEA VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMATP2 WLAB WEAD VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMATN1 WLAB WEA TOPA1 GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMATN2 TOPA1 WEAD GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMATON WLA WLAB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMATOP WLA WLAB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* delay the release of the other phase for the dead time
XRADT WLAB OKB GND sky130_fd_pr__res_xhigh_po w=0.35 l=200 $ RC with the other request gate sets the dead time

* window B request, its output is the early complement
XMBRP1 WEBB PH VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMBRP2 WEBB READY VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMBRP3 WEBB OKB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMBRN1 WEBB PH REQB1 GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMBRN2 REQB1 READY REQB2 GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMBRN3 REQB2 OKB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* window B, early
XMBBN WEB WEBB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMBBP WEB WEBB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* delay the late window behind the early one
XRBBT WEB WEBD GND sky130_fd_pr__res_xhigh_po w=0.35 l=150 $ RC with the gate below gives the bottom-to-top margin
XMBTP1 WLBB WEB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMBTP2 WLBB WEBD VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMBTN1 WLBB WEB TOPB1 GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMBTN2 TOPB1 WEBD GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMBTON WLB WLBB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMBTOP WLB WLBB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* delay the release of the other phase for the dead time
XRBDT WLBB OKA GND sky130_fd_pr__res_xhigh_po w=0.35 l=200 $ RC with the other request gate sets the dead time

* Each switch closes in the window of whichever PH level selects it. The selection inputs of the
* level that is not active may change at any time, so only the active window's selection reaches
* a switch, and a change of selection never moves a switch.

* top-plate charge switch S1
XMG1N1 ON1B WLA G1A GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMG1N2 G1A LT GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG1N3 ON1B WLB G1C GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG1N4 G1C HT GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG1P1 G1P WLA VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, two in series
XMG1P2 G1P LT VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG1P3 ON1B WLB G1P VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG1P4 ON1B HT G1P VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG1IN ON1 ON1B GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG1IP ON1 ON1B VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bottom-plate charge switch S2
XMG2N1 ON2B WEA G2A GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG2N2 G2A LT GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG2N3 ON2B WEB G2C GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG2N4 G2C HT GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG2P1 G2P WEA VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG2P2 G2P LT VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG2P3 ON2B WEB G2P VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG2P4 ON2B HT G2P VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG2IN ON2 ON2B GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG2IP ON2 ON2B VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* top-plate discharge switch S3
XMG3N1 ON3B WLA G3A GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG3N2 G3A LTB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG3N3 ON3B WLB G3C GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG3N4 G3C HTB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG3P1 G3P WLA VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG3P2 G3P LTB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG3P3 ON3B WLB G3P VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG3P4 ON3B HTB G3P VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG3IN ON3 ON3B GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG3IP ON3 ON3B VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* 2:1 bottom-plate discharge switch S4
XMG4N1 ON4B WEA G4A GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG4N2 G4A LB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG4N3 ON4B WEB G4C GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG4N4 G4C HB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG4P1 G4P WEA VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG4P2 G4P LB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG4P3 ON4B WEB G4P VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG4P4 ON4B HB G4P VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG4IN ON4 ON4B GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG4IP ON4 ON4B VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* 3:2 junction and auxiliary bottom-plate switches S5 and S8
XMG58N1 ON58B WEA G58A GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG58N2 G58A LP GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG58N3 ON58B WEB G58C GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG58N4 G58C HP GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG58P1 G58P WEA VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG58P2 G58P LP VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG58P3 ON58B WEB G58P VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG58P4 ON58B HP G58P VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG58IN ON58 ON58B GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG58IP ON58 ON58B VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* auxiliary bottom-plate charge switch S7, held closed through 2:1
XMG7N1 ON7B WEA G7A GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG7N2 G7A LX GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG7N3 ON7B WEB G7C GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG7N4 G7C HX GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG7P1 G7P WEA VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG7P2 G7P LX VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG7P3 G7Q WEB G7P VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG7P4 G7Q HX G7P VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG7N5 ON7B HOLD GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG7P5 ON7B HOLD G7Q VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG7IN ON7 ON7B GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG7IP ON7 ON7B VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* auxiliary top-plate charge switch S6, held closed through 2:1
XMG6N1 ON6B WLA G6A GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG6N2 G6A LX GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG6N3 ON6B WLB G6C GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG6N4 G6C HX GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG6P1 G6P WLA VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG6P2 G6P LX VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG6P3 G6Q WLB G6P VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG6P4 G6Q HX G6P VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG6N5 ON6B HOLD GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG6P5 ON6B HOLD G6Q VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG6IN ON6 ON6B GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG6IP ON6 ON6B VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated wire loads
CwON1 ON1 GND 1f $ estimated wire load
CwON2 ON2 GND 1f $ estimated wire load
CwON3 ON3 GND 1f $ estimated wire load
CwON4 ON4 GND 1f $ estimated wire load
CwON1B ON1B GND 1f $ estimated wire load
CwON3B ON3B GND 1f $ estimated wire load
CwON4B ON4B GND 1f $ estimated wire load
CwON58 ON58 GND 2f $ estimated wire load, to the auxiliary stage
CwON6 ON6 GND 2f $ estimated wire load, to the auxiliary stage
CwON6B ON6B GND 2f $ estimated wire load, to the auxiliary stage
CwON7 ON7 GND 2f $ estimated wire load, to the auxiliary stage
CwWEA WEA GND 0.5f $ estimated wire load
CwWLA WLA GND 0.5f $ estimated wire load
CwWEB WEB GND 0.5f $ estimated wire load
CwWLB WLB GND 0.5f $ estimated wire load
.ends nonoverlap
