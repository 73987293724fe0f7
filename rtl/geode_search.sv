// =============================================================================
// geode_search.sv -- neighbour multi-step search over the DAC code
// =============================================================================

`timescale 1ns / 1ps

module geode_search (
    input  logic        sclk,
    input  logic        rst_n,
    input  logic        dout,
    input  logic        record_start,
    input  logic        calibrate,
    input  logic [1:0]  first_rung,
    input  logic [5:0]  n_comp,
    output logic [9:0]  code,
    output logic [30:0] t,
    output logic [4:0]  b,
    output logic        point_done,
    output logic [9:0]  result,
    output logic        clip,
    output logic        timeout
);

    localparam logic [9:0] CODE_MID = 10'd512;
    localparam logic [9:0] CODE_TOP = 10'd1023;
    localparam logic [6:0] DECISION_LIMIT = 7'd64;

    // rung index 0..3 selects a step of 64, 16, 4 or 1
    logic [1:0] rung;
    logic       direction_valid;
    logic       direction_up;
    logic [6:0] decisions;
    logic [5:0] comparisons;
    logic [5:0] ones;
    logic       first_point;

    // reset release
    // rst_n is asserted asynchronously and released through two flops on
    // sclk, so no flop leaves reset on an edge that rst_n itself is crossing.
    logic [1:0] reset_sync;
    logic       run_n;

    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n = reset_sync[1];

    function automatic logic [6:0] step_of(input logic [1:0] index);
        case (index)
            2'd0:    step_of = 7'd64;
            2'd1:    step_of = 7'd16;
            2'd2:    step_of = 7'd4;
            default: step_of = 7'd1;
        endcase
    endfunction

    function automatic logic [9:0] moved(input logic [9:0] from, input logic up,
                                         input logic [6:0] step);
        logic [10:0] sum;
        if (up) begin
            sum = {1'b0, from} + {4'd0, step};
            moved = (sum > {1'b0, CODE_TOP}) ? CODE_TOP : sum[9:0];
        end else begin
            moved = (from < {3'd0, step}) ? 10'd0 : from - {3'd0, step};
        end
    endfunction

    // majority of n_comp comparisons
    logic [5:0] ones_next;
    logic       decision_ready;
    logic       decision_up;

    assign ones_next      = ones + {5'd0, dout};
    assign decision_ready = (comparisons + 6'd1 >= n_comp);
    assign decision_up    = ({1'b0, ones_next, 1'b0} > {2'b0, n_comp});

    // one decision
    // The first decision of a point has no direction yet and takes the start
    // rung, which is 64 for the first point of a record and for every
    // calibration point, whatever first_rung holds.
    logic [1:0] rung_now;
    logic [1:0] rung_after;
    logic       at_rail_outward;
    logic       reversal;
    logic       settled;
    logic       out_of_decisions;
    logic       point_ends;
    logic [9:0] found;

    assign rung_now         = direction_valid ? rung
                              : ((first_point || calibrate) ? 2'd0 : first_rung);
    assign at_rail_outward  = (decision_up && code == CODE_TOP) || (!decision_up && code == 10'd0);
    assign reversal         = direction_valid && (decision_up != direction_up);
    assign rung_after       = reversal ? rung_now + 2'd1 : rung_now;
    assign settled          = reversal && rung_now == 2'd3;
    assign out_of_decisions = (decisions + 7'd1 >= DECISION_LIMIT);
    assign point_ends       = at_rail_outward || settled || out_of_decisions;

    // lower code of the bracket
    assign found = (settled && !decision_up) ? code - 10'd1 : code;

    always_ff @(posedge sclk or negedge run_n) begin
        if (!run_n) begin
            code            <= CODE_MID;
            rung            <= 2'd0;
            direction_valid <= 1'b0;
            direction_up    <= 1'b0;
            decisions       <= 7'd0;
            comparisons     <= 6'd0;
            ones            <= 6'd0;
            first_point     <= 1'b1;
            point_done      <= 1'b0;
            result          <= 10'd0;
            clip            <= 1'b0;
            timeout         <= 1'b0;
        end else if (record_start) begin
            code            <= CODE_MID;
            rung            <= 2'd0;
            direction_valid <= 1'b0;
            decisions       <= 7'd0;
            comparisons     <= 6'd0;
            ones            <= 6'd0;
            first_point     <= 1'b1;
            point_done      <= 1'b0;
        end else begin
            point_done <= 1'b0;

            if (!decision_ready) begin
                comparisons <= comparisons + 6'd1;
                ones        <= ones_next;
            end else begin
                comparisons <= 6'd0;
                ones        <= 6'd0;

                if (point_ends) begin
                    result          <= found;
                    clip            <= at_rail_outward;
                    timeout         <= !at_rail_outward && !settled;
                    point_done      <= 1'b1;
                    code            <= found;
                    first_point     <= 1'b0;
                    direction_valid <= 1'b0;
                    decisions       <= 7'd0;
                end else begin
                    code            <= moved(code, decision_up, step_of(rung_after));
                    rung            <= rung_after;
                    direction_up    <= decision_up;
                    direction_valid <= 1'b1;
                    decisions       <= decisions + 7'd1;
                end
            end
        end
    end

    // thermometer and binary decode
    assign t = ~({31{1'b1}} << code[9:5]);
    assign b = code[4:0];

endmodule
