* ratio_select through d_cosim
.subckt ratio_logic STROBE PH READY SENSE MODE1 MODE0 LT LTB LB LP LX HT HTB HB HP HX HOLD SREQ SUP VOUT GND

* input bridges, switching at half the 1.30 V supply
AIN [STROBE PH READY SENSE MODE1 MODE0] [dstrobe dph dready dsense dmode1 dmode0] logic_in
.model logic_in adc_bridge in_low=0.65 in_high=0.65 rise_delay=100p fall_delay=100p

* synthesised netlist, compiled by make logic
* The compiled model holds the logic in reset for its first 5 ns, because the converter's
* steady-state testbenches start with READY high and their nodes at .ic.
* Include this file from a deck, or from a file that a deck includes, and never list it as a
* cell: signoff fills in $ROOT only in decks and their includes.
ALOGIC [dstrobe dph dready dsense dmode1 dmode0] [dlt_n dltb_n dlb_n dlp_n dlx_n dht_n dhtb_n dhb_n dhp_n dhx_n dhold_n dsreq_n dsup_n] logic_core
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/ratio_logic.vvp"]

* output bridges, each carrying the complement of its output
AOUT [dlt_n dltb_n dlb_n dlp_n dlx_n dht_n dhtb_n dhb_n dhp_n dhx_n dhold_n dsreq_n dsup_n] [LT_N LTB_N LB_N LP_N LX_N HT_N HTB_N HB_N HP_N HX_N HOLD_N SREQ_N SUP_N] logic_out
.model logic_out dac_bridge out_low=0 out_high=1.3 out_undef=0.65 t_rise=200p t_fall=200p

* output inverters supplied from VOUT
XMLTN LT LT_N GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMLTP LT LT_N VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMLTBN LTB LTB_N GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLTBP LTB LTB_N VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLBN LB LB_N GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLBP LB LB_N VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLPN LP LP_N GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLPP LP LP_N VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLXN LX LX_N GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLXP LX LX_N VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHTN HT HT_N GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHTP HT HT_N VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHTBN HTB HTB_N GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHTBP HTB HTB_N VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHBN HB HB_N GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHBP HB HB_N VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHPN HP HP_N GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHPP HP HP_N VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHXN HX HX_N GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHXP HX HX_N VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHOLDN HOLD HOLD_N GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHOLDP HOLD HOLD_N VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSREQN SREQ SREQ_N GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSREQP SREQ SREQ_N VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSUPN SUP SUP_N GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSUPP SUP SUP_N VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input pin loads of the netlist from its Liberty view at ss_n40C_1v28, wire included
CwINSTROBE STROBE GND 3f $ estimated pin and wire load
CwINPH PH GND 8.5f $ estimated pin and wire load
CwINREADY READY GND 53f $ estimated pin and wire load
CwINSENSE SENSE GND 2.5f $ estimated pin and wire load
CwINMODE1 MODE1 GND 8f $ estimated pin and wire load
CwINMODE0 MODE0 GND 7.5f $ estimated pin and wire load

* estimated wire loads
CwLT LT GND 1f $ estimated wire load
CwLTB LTB GND 1f $ estimated wire load
CwLB LB GND 1f $ estimated wire load
CwLP LP GND 1f $ estimated wire load
CwLX LX GND 1f $ estimated wire load
CwHT HT GND 1f $ estimated wire load
CwHTB HTB GND 1f $ estimated wire load
CwHB HB GND 1f $ estimated wire load
CwHP HP GND 1f $ estimated wire load
CwHX HX GND 1f $ estimated wire load
CwHOLD HOLD GND 1f $ estimated wire load
CwSREQ SREQ GND 1f $ estimated wire load
CwSUP SUP GND 1f $ estimated wire load
.ends ratio_logic
