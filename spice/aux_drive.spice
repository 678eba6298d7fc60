* halver auxiliary gate drive

.subckt aux_drive ON58 ON58B ON6 ON6B ON7 ON7B VIN VOUT GND CB G5 G6 G6C G7 G8 RDYH NRDYH
* ON6B, ON7B and CB are kept for the top level and are not used by this drive.

* S5 and S8 direct drive, high while both are closed
XPD5 G5 ON58B VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 2 ns into 25 fF
XND5 G5 ON58B GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD8 G8 ON58B VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND8 G8 ON58B GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S7 direct drive, G7 low while S7 is closed
XPD7 G7 ON7 VOUT VOUT sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 2 ns into 50 fF
XND7 G7 ON7 GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* delay the S6 closing edge
* The AT-side gate of S6 must reach VIN before the rail-side device closes, or the AT-side device would
* see VIN from gate to source. Only the rising edge of ON6 is delayed.
XPL1 L1 ON6 VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XNL1 L1 ON6 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XPL2 L2 L1 VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, about 15 ns into the capacitor below
XNL2 L2 L1 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XCL2 L2 GND sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72 $ 30 fF
XPL3 L3 L2 VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the slow input costs little
XNL3 L3 L2 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* S6 rail-side drivers, D6 low while S6 is closed
XPD6X D6X L3 VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 2 ns into 0.3 pF
XND6X D6X L3 GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD6 D6 D6X VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND6 D6 D6X GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S6 rail-side gate, coupled and restored to VIN
XCC6 D6 G6 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 0.3 pF, seven times the node with the AT-side gate, so G6 swings about 1.15 V
XCC6X D6X G6X sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ matched to XCC6
XPR6 G6 G6X VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR6X G6X G6 VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold both nodes at VIN until READY
XPH6 G6 RDYH VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
XPH6X G6X RDYH VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04

* hold the S6 on level statically
* The coupled on level leaks back toward VIN over a long 2:1 hold. While S6 is closed, this path pulls G6
* down whenever it rises above G6R plus a g5v0d10v5 threshold (about VIN - 0.9 V at typical, VIN - 0.55 V
* at fast_hot), and it carries no current while S6 is open.
XPK6 K6 G6R G6 G6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04 $ own n-well at G6
XNK6 K6 D6X GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04

* level shift for the S6 AT-side gate, set as S6 closes and reset as S5 and S8 close
* It is held set until READY, so the AT-side gate sits at VIN while AT is parked and cannot see more than
* 1.98 V when the first closing of S7 lifts AT by VOUT.
XPLS LS LSB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 $ weak, the pull-downs overdrive it with VOUT on their gates
XPLSB LSB LS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 $ as XPLS
XNSET LSB ON6 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XNRST LS ON58 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XNRDY LSB NRDYH GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04 $ set until READY

* S6 AT-side gate, follows the rail-side gate while set and GND once reset
XPP6C G6C LSB G6 G6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04 $ own n-well at G6
XND6C G6C LSB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* reference for the on-level hold, two followers below VIN
XNF6N VIN LS N6 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
XNF6R VIN N6 G6R GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04

* estimated wire loads
CwG5 G5 GND 2f $ estimated wire load
CwG8 G8 GND 2f $ estimated wire load
CwG7 G7 GND 2f $ estimated wire load
CwG6 G6 GND 2f $ estimated wire load
CwG6X G6X GND 1f $ estimated wire load
CwG6C G6C GND 2f $ estimated wire load
CwD6 D6 GND 1f $ estimated wire load
CwD6X D6X GND 1f $ estimated wire load
CwLS LS GND 1f $ estimated wire load
CwLSB LSB GND 1f $ estimated wire load
CwG6R G6R GND 0.5f $ estimated wire load
CwN6 N6 GND 0.5f $ estimated wire load
CwL3 L3 GND 0.5f $ estimated wire load

.ends aux_drive
