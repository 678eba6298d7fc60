/* Tiny gated-clock netlist for the estimate tests */

module tiny(strobe, d, q);
  input strobe;
  input d;
  output q;
  wire clock_n;
  wire gated;
  wire first;
  wire \buffered.q ;
  sky130_tiny__inv_1 _1_ ( .A(strobe), .Y(clock_n) );
  sky130_tiny__dlclkp_1 _2_ ( .CLK(clock_n), .GATE(d), .GCLK(gated) );
  sky130_tiny__dfrtp_1 _3_ ( .CLK(gated), .D(d), .Q(first) );
  sky130_tiny__dfrtp_1 _4_ (
    .CLK(gated),
    .D(first),
    .Q(q)
  );
  sky130_tiny__buf_1 _5_ ( .A(q), .X(\buffered.q ) );
endmodule
