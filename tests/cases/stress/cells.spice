* Leaf cells for the stress netlist tests
.subckt stack rail cap gate_rail gate_cascode well params: w=1 l=0.15
XM1A mid gate_rail rail well sky130_fd_pr__pfet_01v8 L={l} W={w}
* parameters go on after this comment
+ ad='int((nf+1)/2) * W/nf * 0.29' nf=1
XM1B cap gate_cascode mid well
+ sky130_fd_pr__pfet_01v8_lvt l = 0.15 w = 2
.ends stack

.SUBCKT Inverter in out vdd vss
mp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
MN out in vss GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ body on ground
xhv out vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xc1 out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
R1 out vss 1meg
.ENDS
