// ratio_select netlist for d_cosim
`timescale 1ns / 1ps

// d_cosim maps one input vector and one output vector, highest bit first, so the netlist's
// ports are packed here in the order of the ratio_logic subcircuit.
module ratio_logic (
    input  wire [5:0]  pins_in,
    output wire [12:0] pins_out
);

    // Hold the logic in reset for the first 5 ns of every run
    // The converter's steady-state testbenches start with READY already high and the analog
    // nodes at their .ic, so the logic must start from its reset state too. One strobe inside
    // the hold sets the clock gates' latches, as the strobes ahead of READY do in the chip;
    // without it the gated clocks stay unknown until the first strobe. Both are part of this
    // simulation model, never of the synthesised logic.
    reg start_hold = 1'b1;
    reg start_strobe = 1'b0;

    initial begin
        #1 start_strobe = 1'b1;
        #2 start_strobe = 1'b0;
        #2 start_hold = 1'b0;
    end

    ratio_select core (
        .strobe        (pins_in[5] | start_strobe),
        .ph            (pins_in[4]),
        .ready         (pins_in[3] & ~start_hold),
        .sense         (pins_in[2]),
        .mode1         (pins_in[1]),
        .mode0         (pins_in[0]),
        .sel_low       (),
        .sel_high      (),
        .ratio         (),
        .sense_req     (),
        .sense_up      (),
        .enable_low_n  (pins_out[12:8]),
        .enable_high_n (pins_out[7:3]),
        .hold_n        (pins_out[2]),
        .sense_req_n   (pins_out[1]),
        .sense_up_n    (pins_out[0])
    );

endmodule
