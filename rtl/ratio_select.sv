// Ratio and step selection

module ratio_select (
    input  logic       strobe,
    input  logic       ph,
    input  logic       ready,
    input  logic       sense,
    input  logic       mode1,
    input  logic       mode0,
    output logic [3:0] sel_low,
    output logic [3:0] sel_high,
    output logic       ratio,
    output logic       sense_req,
    output logic       sense_up,
    output logic [4:0] enable_low_n,
    output logic [4:0] enable_high_n,
    output logic       hold_n,
    output logic       sense_req_n,
    output logic       sense_up_n
);

    localparam int CHANGES_PER_SENSE = 16;
    localparam int RING_BITS = CHANGES_PER_SENSE / 4;

    // Name the bits of sel_low and sel_high
    localparam int CHARGED = 0;
    localparam int CHARGE1 = 1;
    localparam int DISCHARGE21 = 2;
    localparam int DISCHARGE32 = 3;

    localparam logic [1:0] MODE_21_ONLY = 2'b01;
    localparam logic [1:0] MODE_32_BELOW_UP = 2'b10;

    logic ph_seen;
    logic [1:0] mode_seen;
    logic want32;
    logic [RING_BITS-1:0] ring;

    logic [1:0] mode;
    logic phase_change;
    logic mode_change;
    logic enable;
    logic only21;
    logic want32_next;
    logic into_charge1;
    logic into_charged32;
    logic falling_change;
    logic last_pair;
    logic request;
    logic [3:0] after_low;
    logic [3:0] after_high;
    logic strobe_end;
    logic clock;
    logic clock_low;
    logic clock_high;
    logic clock_count;

    // Detect a phase change, a MODE change or a pending sense
    // MODE is a static pin and is sampled without a synchronizer. A change that meets the end
    // of a strobe can be seen one strobe late, which only delays its sense request.
    assign mode = {mode1, mode0};
    assign phase_change = ph ^ ph_seen;
    assign mode_change = mode != mode_seen;
    assign enable = phase_change || sense_req || mode_change;
    assign only21 = mode == MODE_21_ONLY;

    // Gate the clock at the end of each strobe
    // Only the first gate sees every strobe. The selections and the change count sit behind
    // gates of their own on its output, so an idle strobe switches one clock pin, and the
    // selection of the level that PH shows can never be written.
    assign strobe_end = ~strobe;

    clock_gate gate (.clock(strobe_end), .enable(enable), .gated(clock));
    clock_gate gate_low (.clock(clock), .enable(ph), .gated(clock_low));
    clock_gate gate_high (.clock(clock), .enable(!ph), .gated(clock_high));

    // Decide with the sense result of this same strobe
    // The sense comparator must hold its decision past the strobe's end for the delay of the
    // strobe inverter and the first gate.
    assign want32_next = !only21 && (sense_req ? sense : want32);

    // Step on from the selection of the other level
    function automatic logic [3:0] step_after(input logic [3:0] shown, input logic want);
        step_after[CHARGED] = shown[CHARGE1] || shown[DISCHARGE21];
        step_after[CHARGE1] = shown[DISCHARGE32];
        step_after[DISCHARGE21] = shown[CHARGED] && !want;
        step_after[DISCHARGE32] = shown[CHARGED] && want;
    endfunction

    assign after_low = step_after(sel_high, want32_next);
    assign after_high = step_after(sel_low, want32_next);

    // Count phase changes in a twisted ring that steps at each change from PH high to low
    // The ring runs through 2 * RING_BITS states, so its last state closes every
    // CHANGES_PER_SENSE changes.
    assign falling_change = ph_seen && !ph;
    assign last_pair = ring[RING_BITS-1] && !ring[RING_BITS-2];

    clock_gate gate_count (.clock(clock), .enable(falling_change), .gated(clock_count));

    always_ff @(posedge clock_count or negedge ready) begin
        if (!ready)
            ring <= '0;
        else
            ring <= {ring[RING_BITS-2:0], !ring[RING_BITS-1]};
    end

    // Request a sense at a MODE change, at each 3:2 step 1a and 1b and every 16th change in 2:1
    // In 3:2 sense again at the entry into CHARGED, so that the sense that allows the next phase 2
    // is at most one idle step old
    assign into_charge1 = phase_change && (ph ? sel_high[CHARGE1] : sel_low[CHARGE1]);
    assign into_charged32 = phase_change && ratio && (ph ? sel_high[CHARGED] : sel_low[CHARGED]);
    assign request = !only21 && (mode_change || into_charge1 || into_charged32
        || (falling_change && last_pair && !ratio));

    // Register PH, MODE, the wanted ratio and the request
    always_ff @(posedge clock or negedge ready) begin
        if (!ready) begin
            ph_seen <= 1'b0;
            mode_seen <= 2'b00;
            want32 <= 1'b0;
            sense_req <= 1'b1;
        end else begin
            ph_seen <= ph;
            mode_seen <= mode;
            want32 <= want32_next;
            sense_req <= request;
        end
    end

    // Write the selection of the level that is not shown
    always_ff @(posedge clock_low or negedge ready) begin
        if (!ready)
            sel_low <= 4'b1 << CHARGED;
        else
            sel_low <= after_low;
    end

    always_ff @(posedge clock_high or negedge ready) begin
        if (!ready)
            sel_high <= 4'b1 << CHARGED;
        else
            sel_high <= after_high;
    end

    // Decode the ratio and the sense threshold
    // A 3:2 step on either level means 3:2, so the ratio changes only at a clock that shows
    // CHARGED and writes DISCHARGE32 or DISCHARGE21 to the other level.
    assign ratio = sel_low[CHARGE1] || sel_low[DISCHARGE32]
        || sel_high[CHARGE1] || sel_high[DISCHARGE32];
    // Take the threshold from the MODE pins themselves, so that the first sense after READY
    // already uses V_up in MODE = 10
    assign sense_up = want32 || mode == MODE_32_BELOW_UP;

    // Switch-set enables for the non-overlap block, active low
    // Each output leaves through one VOUT-supplied inverter, which restores the true level. Bits:
    // 4 charge (S1 S2), 3 discharge (S3), 2 2:1 discharge (S4), 1 3:2 discharge (S5 S8), 0 both
    // capacitors charge (S6 S7).
    function automatic logic [4:0] enables(input logic [3:0] selection);
        enables[4] = selection[CHARGED] || selection[CHARGE1];
        enables[3] = selection[DISCHARGE21] || selection[DISCHARGE32];
        enables[2] = selection[DISCHARGE21];
        enables[1] = selection[DISCHARGE32];
        enables[0] = selection[CHARGED];
    endfunction

    assign enable_low_n = ~enables(sel_low);
    assign enable_high_n = ~enables(sel_high);

    // Hold S6 and S7 closed through 2:1 once READY is up
    assign hold_n = !(ready && !ratio);
    assign sense_req_n = !sense_req;
    assign sense_up_n = !sense_up;

endmodule
