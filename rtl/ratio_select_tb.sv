// ratio_select testbench
`timescale 1ns / 1ps

module ratio_select_tb;

    localparam int HALF_PERIOD = 500;
    localparam int HOLD = 3;
    localparam real V_DN = 2.90;
    localparam real V_UP = 3.05;
    localparam int CHANGES_PER_SENSE = 16;

    localparam int CHARGED = 0;
    localparam int CHARGE1 = 1;
    localparam int DISCHARGE21 = 2;
    localparam int DISCHARGE32 = 3;

    localparam logic [1:0] AUTO = 2'b00;
    localparam logic [1:0] ONLY21 = 2'b01;
    localparam logic [1:0] BELOW_UP = 2'b10;
    localparam logic [1:0] AUTO_ALSO = 2'b11;

    logic strobe = 1'b0;
    logic ph = 1'b0;
    logic ready;
    logic sense = 1'bx;
    logic mode1 = 1'b0;
    logic mode0 = 1'b0;
    wire [3:0] sel_low;
    wire [3:0] sel_high;
    wire ratio;
    wire sense_req;
    wire sense_up;
    wire [4:0] enable_low_n;
    wire [4:0] enable_high_n;
    wire hold_n;
    wire sense_req_n;
    wire sense_up_n;
    wire [23:0] outputs = {sel_low, sel_high, ratio, sense_req, sense_up, enable_low_n, enable_high_n,
                           hold_n, sense_req_n, sense_up_n};

    ratio_select dut (
        .strobe(strobe), .ph(ph), .ready(ready), .sense(sense), .mode1(mode1), .mode0(mode0),
        .sel_low(sel_low), .sel_high(sel_high), .ratio(ratio), .sense_req(sense_req),
        .sense_up(sense_up), .enable_low_n(enable_low_n), .enable_high_n(enable_high_n),
        .hold_n(hold_n), .sense_req_n(sense_req_n), .sense_up_n(sense_up_n)
    );

    real vin = 3.3;
    int failures = 0;
    int unsigned random_state = 32'h2545_f491;

    // Reference model
    int model_low;
    int model_high;
    logic model_ph_seen;
    logic [1:0] model_mode_seen;
    logic model_want32;
    logic model_ratio;
    logic model_sense_req;
    int model_changes;
    int model_clocks = 0;

    // Monitors
    logic sensed_since_d32 = 1'b0;
    logic last_sense_above_up = 1'b0;
    int changes_since_request21 = 0;
    logic mode_pending = 1'b0;
    logic ratio_before = 1'b0;
    int shown_before = CHARGED;
    logic sensed_after_ready = 1'b0;
    int powerup_expect = -1;
    logic first_change = 1'b0;
    int gated_clocks = 0;
    int strobes = 0;

    // Coverage
    int modes_run [4] = '{0, 0, 0, 0};
    int mode_changes_21 = 0;
    int mode_changes_32 = 0;
    int ready_drops_32 = 0;
    int senses_near [4] = '{0, 0, 0, 0};
    int d32_entries = 0;
    int requests21 = 0;
    int powerups_checked = 0;
    int cycles32 = 0;

    function automatic int unsigned random_next();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state;
    endfunction

    // Test for X and Z with a reduction XOR, because this Icarus gets $isunknown wrong on a
    // concatenation of nets
    function automatic logic unknown(input logic [23:0] value);
        return (^value) === 1'bx;
    endfunction

    function automatic logic chance(input int per_mille);
        return (random_next() % 1000) < per_mille;
    endfunction

    function automatic string name(input int selection);
        case (selection)
            CHARGED: return "CHARGED";
            CHARGE1: return "CHARGE1";
            DISCHARGE21: return "DISCHARGE21";
            DISCHARGE32: return "DISCHARGE32";
            default: return "none";
        endcase
    endfunction

    function automatic int decode(input logic [3:0] one_hot);
        case (one_hot)
            4'b0001: return CHARGED;
            4'b0010: return CHARGE1;
            4'b0100: return DISCHARGE21;
            4'b1000: return DISCHARGE32;
            default: return -1;
        endcase
    endfunction

    // Switch sets of one selection: charge, discharge, 2:1 discharge, 3:2 discharge, both charge
    function automatic logic [4:0] enables(input int selection);
        enables = {selection == CHARGED || selection == CHARGE1,
                   selection == DISCHARGE21 || selection == DISCHARGE32,
                   selection == DISCHARGE21, selection == DISCHARGE32, selection == CHARGED};
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0d ns: %s", $time, message);
    endtask

    // Reset and clock the reference model
    task automatic model_reset();
        model_low = CHARGED;
        model_high = CHARGED;
        model_ph_seen = 1'b0;
        model_mode_seen = 2'b00;
        model_want32 = 1'b0;
        model_ratio = 1'b0;
        model_sense_req = 1'b1;
        model_changes = 0;
    endtask

    task automatic model_clock();
        logic change;
        logic mode_change;
        logic only21;
        logic want_next;
        logic request;
        int current;
        int following;

        change = ph != model_ph_seen;
        mode_change = {mode1, mode0} != model_mode_seen;
        if (!(change || model_sense_req || mode_change))
            return;
        model_clocks++;

        only21 = {mode1, mode0} == ONLY21;
        want_next = !only21 && (model_sense_req ? sense : model_want32);
        current = ph ? model_high : model_low;
        case (current)
            CHARGED: following = want_next ? DISCHARGE32 : DISCHARGE21;
            DISCHARGE32: following = CHARGE1;
            default: following = CHARGED;
        endcase

        if (change)
            model_changes++;
        request = !only21 && (mode_change || (change && current == CHARGE1)
            || (change && model_ratio && current == CHARGED)
            || (change && !model_ratio && model_changes % CHANGES_PER_SENSE == 0));

        if (current == CHARGED)
            model_ratio = want_next;
        if (ph)
            model_low = following;
        else
            model_high = following;
        model_ph_seen = ph;
        model_mode_seen = {mode1, mode0};
        model_want32 = want_next;
        model_sense_req = request;
    endtask

    // Check the outputs against the model and the rules
    task automatic check_outputs();
        int low;
        int high;
        int shown;
        int other;
        logic expected_up;

        if (unknown(outputs)) begin
            fail($sformatf("unknown output: sel_low %b sel_high %b ratio %b sense_req %b sense_up %b",
                sel_low, sel_high, ratio, sense_req, sense_up));
            return;
        end

        low = decode(sel_low);
        high = decode(sel_high);
        if (low < 0 || high < 0)
            fail($sformatf("selection not one-hot: sel_low %b sel_high %b", sel_low, sel_high));
        if (low != model_low || high != model_high)
            fail($sformatf("selections %s/%s, model %s/%s", name(low), name(high),
                name(model_low), name(model_high)));
        if (ratio !== model_ratio)
            fail($sformatf("ratio %b, model %b", ratio, model_ratio));
        if (sense_req !== model_sense_req)
            fail($sformatf("sense_req %b, model %b", sense_req, model_sense_req));
        expected_up = model_want32 || {mode1, mode0} == BELOW_UP;
        if (sense_up !== expected_up)
            fail($sformatf("sense_up %b, model %b", sense_up, expected_up));

        // Check the switch-set enables that leave for the non-overlap block
        if (enable_low_n !== ~enables(model_low) || enable_high_n !== ~enables(model_high))
            fail($sformatf("enables %b/%b for %s/%s", enable_low_n, enable_high_n, name(model_low),
                name(model_high)));
        if (hold_n !== !(ready && !model_ratio) || sense_req_n !== !model_sense_req
                || sense_up_n !== !expected_up)
            fail($sformatf("hold_n %b sense_req_n %b sense_up_n %b against ready %b ratio %b",
                hold_n, sense_req_n, sense_up_n, ready, model_ratio));

        if (!ready)
            return;
        shown = ph ? high : low;
        other = ph ? low : high;

        // Allow a ratio change only while CHARGED is shown
        if (ratio !== ratio_before && shown != CHARGED)
            fail($sformatf("ratio changed to %b while %s is shown", ratio, name(shown)));

        // Space the 2:1 sense requests by 16 changes
        if (sense_req && !mode_pending && !ratio_before && shown_before != CHARGE1) begin
            requests21++;
            if (changes_since_request21 < CHANGES_PER_SENSE)
                fail($sformatf("2:1 sense request after %0d changes", changes_since_request21));
            changes_since_request21 = 0;
        end

        // Expect 3:2 at the first CHARGED after a power-up below the threshold
        if (powerup_expect >= 0 && sensed_after_ready && shown == CHARGED) begin
            powerups_checked++;
            if (ratio !== (powerup_expect == DISCHARGE32) || other != powerup_expect)
                fail($sformatf("first CHARGED after READY at VIN %.3f V: ratio %b, next %s",
                    vin, ratio, name(other)));
            powerup_expect = -1;
        end
    endtask

    // Strobe once at a CLK edge, in the middle of its half period
    task automatic strobe_once(input logic low_decision);
        int width;
        int decide;
        int sense_delay;
        logic asked;
        logic up;

        #(HALF_PERIOD / 2);
        width = 20 + random_next() % 31;
        decide = 3 + random_next() % 8;
        sense_delay = 3 + random_next() % 5;
        ratio_before = ratio;
        shown_before = decode(ph ? sel_high : sel_low);
        strobes++;

        strobe = 1'b1;
        asked = sense_req;
        up = sense_up;
        #(decide);
        if (ready && low_decision)
            ph = !ph;
        #(sense_delay);
        if (asked && ready)
            take_sense(up);
        #(width - decide - sense_delay);

        strobe = 1'b0;
        if (ready)
            model_clock();
        #(HOLD);
        sense = random_next() % 2;
        #(2);
        check_outputs();
        if (ready)
            mode_pending = 1'b0;
        #(HALF_PERIOD / 2 - width - HOLD - 2);
    endtask

    // Decide the VIN sense after the regulation comparator
    task automatic take_sense(input logic up);
        sense = vin < (up ? V_UP : V_DN);
        sensed_since_d32 = 1'b1;
        sensed_after_ready = 1'b1;
        last_sense_above_up = !(vin < V_UP);
        if (vin > V_DN - 0.0015 && vin < V_DN)
            senses_near[0]++;
        if (vin > V_DN && vin < V_DN + 0.0015)
            senses_near[1]++;
        if (vin > V_UP - 0.0015 && vin < V_UP)
            senses_near[2]++;
        if (vin > V_UP && vin < V_UP + 0.0015)
            senses_near[3]++;
    endtask

    task automatic run(input int count, input int low_per_mille);
        repeat (count) begin
            if (ready)
                modes_run[{mode1, mode0}]++;
            strobe_once(chance(low_per_mille));
        end
    endtask

    task automatic set_mode(input logic [1:0] mode);
        if (mode == {mode1, mode0})
            return;
        if (ready && ratio)
            mode_changes_32++;
        else if (ready)
            mode_changes_21++;
        {mode1, mode0} = mode;
        mode_pending = 1'b1;
    endtask

    task automatic drop_ready();
        int shown;
        shown = decode(ph ? sel_high : sel_low);
        if (ratio && (shown == DISCHARGE32 || shown == CHARGE1))
            ready_drops_32++;
        ready = 1'b0;
        ph = 1'b0;
        model_reset();
        #(HOLD);
        check_outputs();
    endtask

    task automatic raise_ready();
        ready = 1'b1;
        first_change = 1'b1;
        sensed_since_d32 = 1'b0;
        last_sense_above_up = 1'b0;
        changes_since_request21 = 0;
        sensed_after_ready = 1'b0;
        mode_pending = {mode1, mode0} != 2'b00;
        ratio_before = 1'b0;
        if ({mode1, mode0} != ONLY21 && vin < ({mode1, mode0} == BELOW_UP ? V_UP : V_DN))
            powerup_expect = DISCHARGE32;
        else
            powerup_expect = DISCHARGE21;
    endtask

    // Check the step order and the sense ahead of each phase 2 at every phase change
    always @(ph) begin : phase_step
        int entered;
        int left;
        if (ready === 1'b1) begin
            entered = decode(ph ? sel_high : sel_low);
            left = decode(ph ? sel_low : sel_high);
            changes_since_request21++;
            case (left)
                // Both levels start CHARGED, so the first change after READY may repeat it
                CHARGED: if (entered != DISCHARGE32 && entered != DISCHARGE21
                        && !(entered == CHARGED && first_change))
                    fail($sformatf("%s after CHARGED", name(entered)));
                DISCHARGE32: if (entered != CHARGE1)
                    fail($sformatf("%s after DISCHARGE32", name(entered)));
                CHARGE1: if (entered != CHARGED)
                    fail($sformatf("%s after CHARGE1", name(entered)));
                DISCHARGE21: if (entered != CHARGED)
                    fail($sformatf("%s after DISCHARGE21", name(entered)));
                default: fail("phase change from no selection");
            endcase
            first_change = 1'b0;
            if (left == CHARGE1)
                cycles32++;
            if (entered == DISCHARGE32) begin
                d32_entries++;
                if (!sensed_since_d32)
                    fail("DISCHARGE32 entered with no sense since the last entry");
                if (last_sense_above_up)
                    fail("DISCHARGE32 entered after a sense found VIN above V_up");
                sensed_since_d32 = 1'b0;
            end
        end
    end

    // Allow selection writes only on the level that PH does not show
    always @(sel_low)
        if (ready === 1'b1 && ph === 1'b0)
            fail($sformatf("sel_low changed to %b while shown", sel_low));

    always @(sel_high)
        if (ready === 1'b1 && ph === 1'b1)
            fail($sformatf("sel_high changed to %b while shown", sel_high));

    always @(posedge dut.clock)
        if (ready === 1'b1)
            gated_clocks++;

    // Hold VIN and expect the ratio after enough changes for two senses
    task automatic expect_ratio(input real level, input logic expected, input int low_per_mille,
                                input string what);
        vin = level;
        run(3 * CHANGES_PER_SENSE * 1000 / low_per_mille, low_per_mille);
        if (ratio !== expected)
            fail($sformatf("%s: ratio %b at VIN %.3f V in mode %b%b", what, ratio, vin, mode1, mode0));
    endtask

    // Power up with the first strobe deciding low or high
    task automatic power_up(input real level, input logic [1:0] mode, input logic first_low);
        drop_ready();
        run(4, 500);
        vin = level;
        set_mode(mode);
        raise_ready();
        strobe_once(first_low);
        run(40, 600);
        if (powerup_expect >= 0)
            fail($sformatf("power-up at VIN %.3f V never showed CHARGED after its first sense", level));
    endtask

    real levels [10] = '{2.70, 2.80, 2.899, 2.901, 2.95, 3.00, 3.049, 3.051, 3.20, 3.50};

    initial begin : stimulus
        int segment;
        int drop_at;
        int mode_at;
        int tries;
        int clocks_before;

        $display("ratio_select testbench");
        model_reset();

        // Reset from an unknown state, with the sense input undriven
        #(5);
        ready = 1'b0;
        #(15);
        if (unknown(outputs))
            fail("unknown output 20 ns into reset");
        check_outputs();
        run(4, 500);
        $display("reset test done, %0d failures", failures);

        // Power up into each ratio
        power_up(2.70, AUTO, 1'b0);
        power_up(2.70, AUTO, 1'b1);
        power_up(2.85, BELOW_UP, 1'b0);
        power_up(3.30, AUTO, 1'b1);
        power_up(2.70, ONLY21, 1'b0);
        $display("power-up tests done, %0d failures", failures);

        // Cross both thresholds in automatic mode, with hysteresis
        power_up(3.30, AUTO, 1'b0);
        expect_ratio(V_DN + 0.001, 1'b0, 500, "just above V_dn in 2:1");
        expect_ratio(V_DN - 0.001, 1'b1, 500, "just below V_dn in 2:1");
        expect_ratio(V_UP - 0.001, 1'b1, 500, "just below V_up in 3:2");
        expect_ratio(V_UP + 0.001, 1'b0, 500, "just above V_up in 3:2");
        expect_ratio(V_UP - 0.001, 1'b0, 500, "just below V_up in 2:1");
        set_mode(AUTO_ALSO);
        expect_ratio(V_DN - 0.001, 1'b1, 300, "just below V_dn in 2:1, mode 11");
        expect_ratio(V_DN + 0.001, 1'b1, 300, "just above V_dn in 3:2, mode 11");

        // Follow V_up alone in mode 10, and stay in 2:1 in mode 01
        set_mode(BELOW_UP);
        expect_ratio(V_UP + 0.001, 1'b0, 700, "just above V_up, mode 10");
        expect_ratio(V_UP - 0.001, 1'b1, 700, "just below V_up, mode 10");
        set_mode(ONLY21);
        expect_ratio(2.70, 1'b0, 700, "mode 01 at 2.70 V");
        set_mode(AUTO);
        expect_ratio(2.70, 1'b1, 700, "back to mode 00 at 2.70 V");
        $display("threshold and mode tests done, %0d failures", failures);

        // Drop READY in the middle of a 3:2 cycle
        repeat (3) begin
            run(5, 1000);
            for (tries = 0; tries < 6 && !(ratio && decode(ph ? sel_high : sel_low) == DISCHARGE32); tries++)
                strobe_once(1'b1);
            if (tries == 6)
                fail("3:2 never showed DISCHARGE32 before the READY drop");
            drop_ready();
            run(4, 1000);
            raise_ready();
            run(30, 500);
        end

        // Run at no load in 2:1, with rare low decisions
        power_up(3.30, AUTO, 1'b0);
        clocks_before = gated_clocks;
        run(4000, 10);
        $display("no load in 2:1: 4000 strobes, %0d gated clocks", gated_clocks - clocks_before);
        $display("directed tests done, %0d failures", failures);

        // Run random segments of VIN, MODE, load and READY drops
        for (segment = 0; segment < 60; segment++) begin
            vin = levels[random_next() % 10];
            mode_at = random_next() % 300;
            drop_at = (random_next() % 5 == 0) ? random_next() % 300 : -1;
            repeat (300) begin
                if (mode_at-- == 0)
                    set_mode(random_next() % 4);
                if (drop_at-- == 0) begin
                    drop_ready();
                    run(2, 500);
                    raise_ready();
                end
                strobe_once(chance((segment % 4) * 300 + 50));
            end
        end
        $display("random segments done, %0d failures", failures);

        // Compare the gated clocks and check the coverage
        if (model_clocks != gated_clocks)
            fail($sformatf("%0d gated clocks, model %0d", gated_clocks, model_clocks));
        if (modes_run[0] == 0 || modes_run[1] == 0 || modes_run[2] == 0 || modes_run[3] == 0)
            fail("a MODE value was never run");
        if (mode_changes_21 == 0 || mode_changes_32 == 0)
            fail("no MODE change in one of the ratios");
        if (ready_drops_32 == 0)
            fail("READY never dropped in a 3:2 cycle");
        if (senses_near[0] == 0 || senses_near[1] == 0 || senses_near[2] == 0 || senses_near[3] == 0)
            fail("a threshold was not sensed on both sides");
        if (d32_entries == 0 || requests21 == 0 || powerups_checked < 5)
            fail("no 3:2 cycle, no 2:1 sense request or too few power-up checks");
        $display("strobes %0d, gated clocks %0d, 3:2 cycles %0d, 2:1 requests %0d", strobes,
            gated_clocks, cycles32, requests21);
        $display("modes run %0d %0d %0d %0d, MODE changes in 2:1 %0d and 3:2 %0d, READY drops in 3:2 %0d",
            modes_run[0], modes_run[1], modes_run[2], modes_run[3], mode_changes_21, mode_changes_32,
            ready_drops_32);
        $display("senses near V_dn %0d below %0d above, near V_up %0d below %0d above",
            senses_near[0], senses_near[1], senses_near[2], senses_near[3]);
        $display("%0d failures", failures);
        $finish(0);
    end

endmodule
