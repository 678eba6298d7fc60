* Non-overlap generator
.subckt nonoverlap PH READY ON1 ON2 ON3 ON4 ON1B ON2B ON3B ON4B VOUT GND

* phase select
XMPHN PHB PH GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMPHP PHB PH VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* phase A request, its output is the bottom-plate complement
XMARP1 ON2B PHB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMARP2 ON2B READY VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMARP3 ON2B OKA VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMARN1 ON2B PHB REQA1 GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMARN2 REQA1 READY REQA2 GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMARN3 REQA2 OKA GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* phase A bottom-plate switch
XMABN ON2 ON2B GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMABP ON2 ON2B VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* delay the top-plate switch behind the bottom one
XRABT ON2 ON2D GND sky130_fd_pr__res_xhigh_po w=0.35 l=150 $ RC with the gate below gives the bottom-to-top margin
XMATP1 ON1B ON2 VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMATP2 ON1B ON2D VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMATN1 ON1B ON2 TOPA1 GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMATN2 TOPA1 ON2D GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMATON ON1 ON1B GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMATOP ON1 ON1B VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* delay the release of the other phase for the dead time
XRADT ON1B OKB GND sky130_fd_pr__res_xhigh_po w=0.35 l=200 $ RC with the other request gate sets the dead time

* phase B request, its output is the bottom-plate complement
XMBRP1 ON4B PH VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMBRP2 ON4B READY VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMBRP3 ON4B OKB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMBRN1 ON4B PH REQB1 GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMBRN2 REQB1 READY REQB2 GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMBRN3 REQB2 OKB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* phase B bottom-plate switch
XMBBN ON4 ON4B GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMBBP ON4 ON4B VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* delay the top-plate switch behind the bottom one
XRBBT ON4 ON4D GND sky130_fd_pr__res_xhigh_po w=0.35 l=150 $ RC with the gate below gives the bottom-to-top margin
XMBTP1 ON3B ON4 VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMBTP2 ON3B ON4D VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMBTN1 ON3B ON4 TOPB1 GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMBTN2 TOPB1 ON4D GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMBTON ON3 ON3B GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMBTOP ON3 ON3B VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* delay the release of the other phase for the dead time
XRBDT ON3B OKA GND sky130_fd_pr__res_xhigh_po w=0.35 l=200 $ RC with the other request gate sets the dead time

* estimated wire loads
CwON1 ON1 GND 1f $ estimated wire load
CwON2 ON2 GND 1f $ estimated wire load
CwON3 ON3 GND 1f $ estimated wire load
CwON4 ON4 GND 1f $ estimated wire load
CwON1B ON1B GND 1f $ estimated wire load
CwON2B ON2B GND 1f $ estimated wire load
CwON3B ON3B GND 1f $ estimated wire load
CwON4B ON4B GND 1f $ estimated wire load
.ends nonoverlap
