// =============================================================================
// geode_reset_tb.sv -- unknown outputs of the controller around reset
// =============================================================================

`timescale 1ns / 1ps

module geode_reset_tb;

    localparam integer RUN_CYCLES = 300;

    logic        sclk = 1'b0;
    logic        rst_n;
    logic        dout = 1'bx;
    logic        record_start = 1'b0;
    logic        calibrate = 1'b0;
    logic [1:0]  first_rung = 2'd1;
    logic [5:0]  n_comp = 6'd3;
    logic [9:0]  code;
    logic [30:0] t;
    logic [4:0]  b;
    logic        point_done;
    logic [9:0]  result;
    logic        clip;
    logic        timeout;

    logic [15:0] pattern = 16'hace1;
    int          unknowns = 0;
    int          samples = 0;

    geode_search dut (
        .sclk         (sclk),
        .rst_n        (rst_n),
        .dout         (dout),
        .record_start (record_start),
        .calibrate    (calibrate),
        .first_rung   (first_rung),
        .n_comp       (n_comp),
        .code         (code),
        .t            (t),
        .b            (b),
        .point_done   (point_done),
        .result       (result),
        .clip         (clip),
        .timeout      (timeout)
    );

    task automatic note(input bit unknown, input string name, input string phase);
        if (unknown) begin
            unknowns++;
            $display("UNKNOWN %s %s at %0t ps", name, phase, $time);
        end
    endtask

    // Each output gets its own $isunknown, since Icarus 13 has reported a
    // known wide concatenation as unknown.
    task automatic sample(input string phase);
        samples++;
        note($isunknown(code), "code", phase);
        note($isunknown(t), "t", phase);
        note($isunknown(b), "b", phase);
        note($isunknown(point_done), "point_done", phase);
        note($isunknown(result), "result", phase);
        note($isunknown(clip), "clip", phase);
        note($isunknown(timeout), "timeout", phase);
    endtask

    // one sclk cycle of 10 ns, sampled after its rising edge
    task automatic cycle(input string phase);
        #5 sclk = 1'b1;
        #4 sample(phase);
        #1 sclk = 1'b0;
    endtask

    // known comparator decisions from a Fibonacci LFSR
    task automatic next_dout();
        pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
        dout = pattern[0];
    endtask

    initial begin
        // reset asserted after time 0, sclk idle, dout unknown
        #1 rst_n = 1'b0;
        #0.1 sample("reset asserted");
        repeat (5) #10 sample("in reset, sclk idle");

        // release while sclk is idle, then the two synchroniser edges
        #10 rst_n = 1'b1;
        #0.1 sample("released, sclk idle");
        #10 sample("released, sclk idle");
        repeat (2) cycle("synchroniser edge, dout unknown");

        // sclk runs with known decisions and a record_start now and then
        for (int k = 0; k < RUN_CYCLES; k++) begin
            next_dout();
            record_start = (k % 97 == 50);
            calibrate = (k % 131 < 40);
            first_rung = k[7:6];
            cycle("running");
        end
        record_start = 1'b0;

        // reset again between two edges while sclk runs, dout unknown
        #3 rst_n = 1'b0;
        dout = 1'bx;
        #0.1 sample("reset asserted between edges");
        repeat (5) cycle("in reset, sclk running, dout unknown");
        #2 rst_n = 1'b1;
        #0.1 sample("released between edges");
        repeat (2) cycle("synchroniser edge, dout unknown");
        for (int k = 0; k < RUN_CYCLES; k++) begin
            next_dout();
            n_comp = (k < 150) ? 6'd1 : 6'd9;
            cycle("running after the second reset");
        end

        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
