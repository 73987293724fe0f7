// =============================================================================
// geode_logic_tb.sv -- search cases through the channel model, self-checking
// =============================================================================

`timescale 1ns / 1fs

module geode_logic_tb;

    // levels are given on the code axis and turned into probe volts for the
    // ideal parameter file, where code c sits at vofs + (c - 512) LSB
    localparam real    CENTRE        = 1.75;
    localparam real    LSB_V         = 0.9 / 1024.0;
    localparam integer POINT_LIMIT   = 64 * 63 + 16;
    localparam integer TRIGGER_LIMIT = 200000;

    real         probe = 0.0;
    logic        strobe = 1'b0;
    logic        clk = 1'b0;
    logic        sclk = 1'b0;
    logic        rst_n;
    logic        record_start = 1'b0;
    logic        calibrate = 1'b0;
    logic [1:0]  first_rung = 2'd0;
    logic [5:0]  n_comp = 6'd1;
    logic        dout;
    logic [9:0]  code;
    logic [30:0] t;
    logic [4:0]  b;
    logic        point_done;
    logic [9:0]  result;
    logic        clip;
    logic        timeout;

    real     compare_ns;
    real     trigger_ns;
    realtime next_strobe;
    real     level = 512.5;
    integer  triggers = 0;

    int failures = 0;
    int checks = 0;

    // reference state: where the next point starts and on which rung
    int expected_code;
    bit record_fresh;

    geode_channel_model channel (
        .probe        (probe),
        .strobe       (strobe),
        .clk          (clk),
        .sclk         (sclk),
        .rst_n        (rst_n),
        .record_start (record_start),
        .calibrate    (calibrate),
        .first_rung   (first_rung),
        .n_comp       (n_comp),
        .dout         (dout),
        .code         (code),
        .t            (t),
        .b            (b),
        .point_done   (point_done),
        .result       (result),
        .clip         (clip),
        .timeout      (timeout)
    );

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // -------------------------------------------------------------------------
    // Reference search
    // -------------------------------------------------------------------------

    // The comparator says up while the level is above the code. Every decision
    // is counted, including the one that ends the point.
    task automatic reference(input int start, input int start_rung, input real at,
                             output int want_result, output bit want_clip,
                             output bit want_timeout, output int want_decisions);
        int  steps [4] = '{64, 16, 4, 1};
        int  now;
        int  rung;
        bit  moving;
        bit  heading_up;
        bit  up;
        bit  done;

        now = start;
        rung = start_rung;
        moving = 0;
        heading_up = 0;
        done = 0;
        want_decisions = 0;
        want_clip = 0;
        want_timeout = 0;
        want_result = start;

        while (!done) begin
            up = at > now;
            want_decisions++;
            if ((up && now == 1023) || (!up && now == 0)) begin
                want_clip = 1;
                want_result = now;
                done = 1;
            end else if (moving && up != heading_up && rung == 3) begin
                want_result = up ? now : now - 1;
                done = 1;
            end else if (want_decisions == 64) begin
                want_timeout = 1;
                want_result = now;
                done = 1;
            end else begin
                if (moving && up != heading_up) rung++;
                now = up ? now + steps[rung] : now - steps[rung];
                if (now > 1023) now = 1023;
                if (now < 0) now = 0;
                moving = 1;
                heading_up = up;
            end
        end
    endtask

    // -------------------------------------------------------------------------
    // Trigger sequence, shared with the model's record generator
    // -------------------------------------------------------------------------

    `include "geode_trigger.svh"

    function automatic real probe_level(input real at_ns);
        return CENTRE + (level - 512.0) * LSB_V;
    endfunction

    task automatic trigger();
        track_probe(next_strobe);
        trigger_edges(compare_ns);
        next_strobe += trigger_ns;
        triggers++;
        if (triggers > TRIGGER_LIMIT) $fatal(1, "geode_logic_tb: over %0d triggers", TRIGGER_LIMIT);
    endtask

    // one point at a level, checked against the reference
    task automatic expect_point(input real at, input bit cal, input string what);
        int start_rung;
        int want_result;
        bit want_clip;
        bit want_timeout;
        int want_decisions;
        int comparisons;
        int ones;

        start_rung = (record_fresh || cal) ? 0 : first_rung;
        reference(expected_code, start_rung, at, want_result, want_clip, want_timeout,
                  want_decisions);

        level = at;
        calibrate = cal;
        comparisons = 0;
        do begin
            trigger();
            comparisons++;
        end while (!point_done && comparisons < POINT_LIMIT);
        calibrate = 1'b0;

        check(point_done, $sformatf("%s: no point_done after %0d comparisons", what, comparisons));
        check(result == want_result,
              $sformatf("%s: result %0d, expected %0d", what, result, want_result));
        check(clip == want_clip, $sformatf("%s: clip %0b, expected %0b", what, clip, want_clip));
        check(timeout == want_timeout,
              $sformatf("%s: timeout %0b, expected %0b", what, timeout, want_timeout));
        check(comparisons == want_decisions * n_comp,
              $sformatf("%s: %0d comparisons, expected %0d decisions of %0d", what,
                        comparisons, want_decisions, n_comp));

        ones = 0;
        for (int k = 0; k < 31; k++) ones += t[k];
        check(ones == code[9:5] && b == code[4:0], $sformatf("%s: decode of code %0d", what, code));

        expected_code = want_result;
        record_fresh = 0;
    endtask

    // a trigger whose sclk edge carries record_start
    task automatic restart_record(input int comparisons, input int rung_register);
        n_comp = comparisons[5:0];
        first_rung = rung_register[1:0];
        record_start = 1'b1;
        trigger();
        record_start = 1'b0;
        expected_code = 512;
        record_fresh = 1;
    endtask

    // record_start while a point is still searching
    task automatic interrupt_point(input real at, input int lead, input string what);
        logic [9:0] held_result;
        logic       held_clip;
        logic       held_timeout;
        held_result = result;
        held_clip = clip;
        held_timeout = timeout;

        level = at;
        repeat (lead) trigger();
        check(!point_done, $sformatf("%s: point ended before record_start", what));
        record_start = 1'b1;
        trigger();
        record_start = 1'b0;

        check(!point_done, $sformatf("%s: point_done after record_start", what));
        check(code == 10'd512, $sformatf("%s: code %0d after record_start", what, code));
        check(result == held_result && clip == held_clip && timeout == held_timeout,
              $sformatf("%s: result %0d clip %0b timeout %0b, held %0d %0b %0b", what,
                        result, clip, timeout, held_result, held_clip, held_timeout));
        expected_code = 512;
        record_fresh = 1;
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("compare_ns=%f", compare_ns)) $fatal(1, "geode_logic_tb: no +compare_ns=");
        if (!$value$plusargs("trigger_ns=%f", trigger_ns)) $fatal(1, "geode_logic_tb: no +trigger_ns=");
        if (trigger_ns < compare_ns + 8.0 + PROBE_UPDATES * PROBE_STEP_NS + 1.0)
            $fatal(1, "geode_logic_tb: trigger of %g ns is too short", trigger_ns);

        // The code axis above holds only for the ideal file, so any other
        // parameter file stops the bench.
        #0.1;
        if (channel.centre != CENTRE || channel.buffer_shift != channel.vofs
            || channel.buffer_gain != 1.0 || channel.buffer_quadratic != 0.0
            || channel.buffer_cubic != 0.0 || channel.pedestal_v != 0.0
            || channel.pedestal_slope != 0.0 || channel.pedestal_curve != 0.0
            || channel.trip_v != 0.0 || channel.trip_slope != 0.0 || channel.trip_curve != 0.0
            || channel.trip_memory != 0.0
            || channel.noise_buffer != 0.0 || channel.noise_ktc != 0.0
            || channel.noise_comp != 0.0 || channel.noise_dac != 0.0)
            $fatal(1, "geode_logic_tb: +model is not the ideal parameter file");

        // reset, then two sclk pulses through the synchroniser
        first_rung = 2'd3;
        #0.4 rst_n = 1'b0;
        #0.5 rst_n = 1'b1;
        repeat (2) begin
            #2 sclk = 1'b1;
            #2 sclk = 1'b0;
        end
        check(code == 10'd512 && !point_done, "reset: code 512, no point_done");
        next_strobe = $realtime + 20.0;
        expected_code = 512;
        record_fresh = 1;

        // the rung register must not apply to the first point
        expect_point(700.5, 1'b0, "first point after reset, rung register 3 (step 1)");

        for (int pass = 0; pass < 4; pass++) begin
            int comparisons;
            comparisons = (pass == 0) ? 1 : (pass == 1) ? 3 : (pass == 2) ? 9 : 63;
            restart_record(comparisons, 0);

            expect_point(300.5, 1'b0, $sformatf("N=%0d first point", comparisons));
            for (int rung = 0; rung < 4; rung++) begin
                first_rung = rung[1:0];
                expect_point(300.5, 1'b0,
                             $sformatf("N=%0d point that does not move, rung register %0d (step %0d)",
                                       comparisons, rung, 64 >> (2 * rung)));
            end

            first_rung = 2'd0;
            expect_point(0.5, 1'b0, $sformatf("N=%0d bottom", comparisons));
            expect_point(1022.5, 1'b0, $sformatf("N=%0d move 0 to 1023, settles at 1022", comparisons));
        end

        // clip only where the decision at a rail still points outward
        restart_record(1, 0);
        expect_point(973.5, 1'b0, "level at 973 reached by an overshoot");
        expect_point(1100.0, 1'b0, "level above the top rail");
        expect_point(-20.0, 1'b0, "level below the bottom rail");

        // calibration points start on rung 64 whatever the register holds
        restart_record(1, 2);
        expect_point(125.5, 1'b1, "calibration low end, rung register 2 (step 4)");
        expect_point(899.5, 1'b1, "calibration high end, rung register 2 (step 4)");
        expect_point(125.5, 1'b1, "calibration back to the low end");

        // moves on step 4 run out of decisions, the result is the 64th code
        expect_point(899.5, 1'b0, "move of 774 codes on step 4, timeout");
        expect_point(0.5, 1'b1, "calibration to the bottom, rung register 2 (step 4)");
        expect_point(1022.5, 1'b0, "full-scale move on step 4, timeout");

        // result and flags hold over a record_start, and the next point
        // starts at 512 on rung 64 whatever the register holds
        interrupt_point(899.5, 9, "record_start after a timeout");
        expect_point(200.5, 1'b0, "first point after record_start, timeout held");

        restart_record(3, 0);
        expect_point(1100.0, 1'b0, "N=3 level above the top rail");
        first_rung = 2'd3;
        interrupt_point(40.5, 7, "N=3 record_start inside a decision after a clip");
        expect_point(40.5, 1'b0, "N=3 first point after record_start, clip held");

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
