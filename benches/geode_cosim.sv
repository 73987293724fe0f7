// =============================================================================
// geode_cosim.sv -- timing generator and search controller for d_cosim
// =============================================================================

`timescale 1ps / 1ps

// Record shapes are set at compile time (see the Makefile), because d_cosim
// passes no parameters to the Verilog side.
`ifndef POINTS
`define POINTS 5
`endif
`ifndef TRIGGER_NS
`define TRIGGER_NS 50
`endif
`ifndef PHASE_STEP_PS
`define PHASE_STEP_PS 0
`endif
`ifndef CAL_MASK
`define CAL_MASK 0
`endif
`ifndef FIRST_RUNG
`define FIRST_RUNG 1
`endif
`ifndef START_NS
`define START_NS 20
`endif

module geode_cosim (
    input  logic [0:0]  sense,
    output logic [30:0] thermometer,
    output logic [11:0] control
);

    localparam int POINTS       = `POINTS;
    localparam int TRIGGER_PS   = `TRIGGER_NS * 1000;
    localparam int PHASE_STEP   = `PHASE_STEP_PS;
    localparam int CAL_MASK     = `CAL_MASK;
    localparam int START_PS     = `START_NS * 1000;

    logic        strobe = 1'b0;
    logic        clk = 1'b0;
    logic        sclk = 1'b0;
    logic        rst_n;
    logic        error = 1'b0;
    logic        finished = 1'b0;
    logic [2:0]  level = 3'd0;
    logic        calibrate;
    logic [9:0]  code;
    logic [30:0] t;
    logic [4:0]  b;
    logic        point_done;
    logic [9:0]  result;
    logic        clip;
    logic        timeout;

    int point = 0;
    int trigger = 0;
    int decisions_in_point = 0;
    int record_file;
    longint strobe_at;

    // bit k of the mask marks point k as a calibration point
    assign calibrate = (point < 32) && CAL_MASK[point];
    // The Icarus shim of d_cosim handles at most 32 bits a port, so the
    // thermometer lines leave on a vector of their own.
    assign thermometer = t;
    assign control     = {error, finished, level, strobe, clk, b};

    geode_search search (
        .sclk         (sclk),
        .rst_n        (rst_n),
        .dout         (sense[0]),
        .record_start (1'b0),
        .calibrate    (calibrate),
        .first_rung   (2'(`FIRST_RUNG)),
        .n_comp       (6'd1),
        .code         (code),
        .t            (t),
        .b            (b),
        .point_done   (point_done),
        .result       (result),
        .clip         (clip),
        .timeout      (timeout)
    );

    // trigger sequence
    // The probe is a source in the deck, so only the edges are taken here.
    `define GEODE_TRIGGER_EDGES_ONLY
    `include "geode_trigger.svh"
    `undef GEODE_TRIGGER_EDGES_ONLY

    // Each strobe is placed on an absolute grid, so a phase step moves only
    // the strobes of later points and the probed waveform keeps its phase.
    initial begin
        // asserted after time 0, so the reset flops see a falling edge
        #100 rst_n = 1'b0;
        record_file = $fopen("points.txt", "w");
        $fdisplay(record_file, "# point code clip timeout decisions strobe_ns");
        #900 rst_n = 1'b1;

        // two sclk pulses ahead of the first trigger clock the reset
        // synchroniser, so the first comparison is already taken
        repeat (2) begin
            #2000 sclk = 1'b1;
            #2000 sclk = 1'b0;
        end
        decisions_in_point = 0;

        while (point < POINTS && !error) begin
            strobe_at = longint'(START_PS) + longint'(trigger) * TRIGGER_PS
                        + longint'(point) * PHASE_STEP;
            #(strobe_at - $time);
            trigger_edges(`COMPARE_NS);
            trigger++;
        end

        finished = 1'b1;
        $fclose(record_file);
    end

    // dout at each trigger's sclk edge, the reset pulses come with the strobe low
    always @(posedge sclk) begin
        if (strobe && $isunknown(sense[0])) begin
            $display("ERROR geode_cosim: unknown dout at sclk, trigger %0d", trigger);
            error = 1'b1;
        end
    end

    // point bookkeeping
    always @(posedge sclk) begin
        #1;
        decisions_in_point++;
        if (point_done) begin
            $fdisplay(record_file, "%0d %0d %0d %0d %0d %0.3f", point, result, clip, timeout,
                      decisions_in_point, strobe_at / 1000.0);
            $fflush(record_file);
            decisions_in_point = 0;
            point++;
            level = 3'(point);
        end
    end

endmodule
