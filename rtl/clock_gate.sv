// Latch-based clock gate

// Place the kit's gate cell, so that synthesis and every simulation use the same latch,
// transparent while clock is low.
module clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

    sky130_fd_sc_hd__dlclkp_1 latch_and (
        .CLK  (clock),
        .GATE (enable),
        .GCLK (gated)
    );

endmodule
