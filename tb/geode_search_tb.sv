// =============================================================================
// geode_search_tb.sv -- self-checking search cases on an ideal comparator
// =============================================================================

`timescale 1ns / 1ps

module geode_search_tb;

    logic        sclk = 1'b0;
    logic        rst_n = 1'b0;
    logic        record_start = 1'b0;
    logic        calibrate = 1'b0;
    logic [1:0]  first_rung = 2'd0;
    logic [5:0]  n_comp = 6'd1;
    logic [9:0]  code;
    logic [30:0] t;
    logic [4:0]  b;
    logic        point_done;
    logic [9:0]  result;
    logic        clip;
    logic        timeout;

    // level on the code axis; the comparator says 1 while it is above the code
    real level = 512.5;
    logic dout;
    assign dout = (level > $itor(code));

    int failures = 0;
    int checks = 0;
    int decisions_used;

    geode_search dut (.*);

    always #5 sclk = ~sclk;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // one point: returns after point_done, counting decisions
    task automatic run_point(input real at, input bit cal);
        int edges;
        level = at;
        calibrate = cal;
        edges = 0;
        do begin
            @(posedge sclk);
            #1;
            edges++;
        end while (!point_done && edges < 5000);
        decisions_used = edges / n_comp;
        calibrate = 1'b0;
    endtask

    task automatic expect_point(input real at, input bit cal, input int want,
                                input bit want_clip, input string what);
        run_point(at, cal);
        check(point_done, {what, ": point ended"});
        check(result == want, $sformatf("%s: result %0d, expected %0d", what, result, want));
        check(clip == want_clip, $sformatf("%s: clip %0b", what, clip));
        check(!timeout, $sformatf("%s: timeout after %0d decisions", what, decisions_used));
    endtask

    task automatic restart(input int comparisons);
        n_comp = comparisons[5:0];
        @(negedge sclk);
        record_start = 1'b1;
        @(negedge sclk);
        record_start = 1'b0;
    endtask

    // decode of the current code
    task automatic check_decode(input string what);
        int ones;
        ones = 0;
        for (int k = 0; k < 31; k++) ones += t[k];
        check(ones == code[9:5] && b == code[4:0], {what, ": decode"});
    endtask

    initial begin
        // reset puts every output at a known value
        #12;
        check(!$isunknown({code, t, b, point_done, result, clip, timeout}), "outputs known in reset");
        check(code == 10'd512, "reset code 512");
        @(negedge sclk);
        rst_n = 1'b1;

        for (int pass = 0; pass < 4; pass++) begin
            int comparisons;
            comparisons = (pass == 0) ? 1 : (pass == 1) ? 3 : (pass == 2) ? 9 : 63;
            restart(comparisons);

            // first point, then a point that does not move
            expect_point(300.5, 1'b0, 300, 1'b0, $sformatf("N=%0d first", comparisons));
            expect_point(300.5, 1'b0, 300, 1'b0, $sformatf("N=%0d stationary", comparisons));
            check(decisions_used <= 29, $sformatf("N=%0d stationary took %0d decisions",
                                                 comparisons, decisions_used));

            // largest move, 0 to 1023
            expect_point(0.5, 1'b0, 0, 1'b0, $sformatf("N=%0d bottom", comparisons));
            expect_point(1022.5, 1'b0, 1022, 1'b0, $sformatf("N=%0d move 0 to 1022", comparisons));
            check(decisions_used <= 29, $sformatf("N=%0d largest move took %0d decisions",
                                                  comparisons, decisions_used));
            check_decode($sformatf("N=%0d top", comparisons));
        end

        // clip only where the decision at a rail still points outward
        restart(1);
        expect_point(973.5, 1'b0, 973, 1'b0, "overshoot to 1023 then back to 973");
        expect_point(1100.0, 1'b0, 1023, 1'b1, "above the window");
        expect_point(-20.0, 1'b0, 0, 1'b1, "below the window");

        // calibration points start on rung 64 whatever the register holds
        first_rung = 2'd2;
        restart(1);
        expect_point(125.5, 1'b1, 125, 1'b0, "calibration low end, rung register 4");
        expect_point(899.5, 1'b1, 899, 1'b0, "calibration high end, rung register 4");

        // the same move without the calibration input runs out of decisions
        expect_point(125.5, 1'b1, 125, 1'b0, "back to the low end");
        run_point(899.5, 1'b0);
        check(timeout && !clip, "rung 4 move of 774 codes ends on its timeout");
        check(decisions_used == 64, $sformatf("timeout after %0d decisions", decisions_used));

        $display("geode_search_tb: %0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

endmodule
