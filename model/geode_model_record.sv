// =============================================================================
// geode_model_record.sv -- timing generator capturing one model record
// =============================================================================

`timescale 1ns / 1fs

module geode_model_record;

    localparam real PI = 3.14159265358979;

    // record shape, from plusargs
    string  record_kind;
    string  out_path;
    integer points;
    integer cal_mask;
    integer comparisons;
    integer rung_register;
    real    trigger_ns;
    real    compare_ns;
    real    phase_step_ns;
    real    sine_centre;
    real    sine_amplitude;
    real    sine_hz;
    real    dc_level [0:7];

    real         probe = 0.0;
    logic        strobe = 1'b0;
    logic        clk = 1'b0;
    logic        sclk = 1'b0;
    logic        rst_n;
    logic        calibrate;
    logic        dout;
    logic [9:0]  code;
    logic [30:0] t;
    logic [4:0]  b;
    logic        point_done;
    logic [9:0]  result;
    logic        clip;
    logic        timeout;

    integer point = 0;
    integer trigger = 0;
    integer comparisons_in_point = 0;
    integer record_file;
    real    strobe_at;

    // bit k of the mask marks point k as a calibration point
    assign calibrate = (point < 32) && cal_mask[point];

    geode_channel_model channel (
        .probe        (probe),
        .strobe       (strobe),
        .clk          (clk),
        .sclk         (sclk),
        .rst_n        (rst_n),
        .record_start (1'b0),
        .calibrate    (calibrate),
        .first_rung   (rung_register[1:0]),
        .n_comp       (comparisons[5:0]),
        .dout         (dout),
        .code         (code),
        .t            (t),
        .b            (b),
        .point_done   (point_done),
        .result       (result),
        .clip         (clip),
        .timeout      (timeout)
    );

    function automatic real probe_level(input real at_ns);
        if (record_kind == "sine")
            return sine_centre + sine_amplitude * $sin(2.0 * PI * sine_hz * at_ns * 1.0e-9);
        return dc_level[point];
    endfunction

    // -------------------------------------------------------------------------
    // Record settings
    // -------------------------------------------------------------------------

    task automatic require_real(input string name, output real value);
        string pattern;
        pattern = {name, "=%f"};
        if (!$value$plusargs(pattern, value)) $fatal(1, "geode_model_record: no +%s=", name);
    endtask

    task automatic require_integer(input string name, output integer value);
        string pattern;
        pattern = {name, "=%d"};
        if (!$value$plusargs(pattern, value)) $fatal(1, "geode_model_record: no +%s=", name);
    endtask

    initial begin
        if (!$value$plusargs("record=%s", record_kind)) $fatal(1, "geode_model_record: no +record=");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "geode_model_record: no +out=");
        require_integer("points", points);
        require_integer("n_comp", comparisons);
        require_integer("rung", rung_register);
        require_real("trigger_ns", trigger_ns);
        require_real("compare_ns", compare_ns);
        if (comparisons < 1 || comparisons > 63 || comparisons % 2 == 0)
            $fatal(1, "geode_model_record: n_comp %0d is not odd from 1 to 63", comparisons);

        if (record_kind == "sine") begin
            cal_mask = 0;
            require_real("centre", sine_centre);
            require_real("amplitude", sine_amplitude);
            require_real("frequency", sine_hz);
            require_real("phase_step_ns", phase_step_ns);
        end else if (record_kind == "dc") begin
            require_integer("cal_mask", cal_mask);
            phase_step_ns = 0.0;
            if (points > 8) $fatal(1, "geode_model_record: a DC record holds at most 8 levels");
            if (cal_mask < 0 || cal_mask >= (1 << points))
                $fatal(1, "geode_model_record: cal_mask %0d marks a point past the %0d levels",
                       cal_mask, points);
            for (int k = 0; k < points; k++) require_real($sformatf("level%0d", k), dc_level[k]);
        end else begin
            $fatal(1, "geode_model_record: record %s is neither sine nor dc", record_kind);
        end
    end

    // -------------------------------------------------------------------------
    // Trigger sequence
    // -------------------------------------------------------------------------

    `include "geode_trigger.svh"

    initial begin
        #0;
        record_file = $fopen(out_path, "w");
        if (record_file == 0) $fatal(1, "geode_model_record: cannot write %s", out_path);
        $fdisplay(record_file, "# point code clip timeout comparisons strobe_ns");

        // reset asserted after time 0, so the flops see a falling edge, then
        // two sclk pulses through the synchroniser
        #0.5 rst_n = 1'b0;
        #0.5 rst_n = 1'b1;
        repeat (2) begin
            #2 sclk = 1'b1;
            #2 sclk = 1'b0;
        end
        comparisons_in_point = 0;

        while (point < points) begin
            strobe_at = 20.0 + trigger * trigger_ns + point * phase_step_ns;
            track_probe(strobe_at);
            trigger_edges(compare_ns);
            trigger++;
        end

        $fclose(record_file);
        $finish;
    end

    // point bookkeeping
    always @(posedge sclk) begin
        #0.001;
        comparisons_in_point++;
        if (point_done) begin
            $fdisplay(record_file, "%0d %0d %0d %0d %0d %0.6f", point, result, clip, timeout,
                      comparisons_in_point, strobe_at);
            comparisons_in_point = 0;
            point++;
        end
    end

endmodule
