// =============================================================================
// geode_trigger.svh -- trigger sequence shared by the model and wrapper
// =============================================================================

// Included inside a module that drives strobe, clk and sclk. Every delay
// carries its unit, so the sequence keeps its times under the module's own
// timescale.

// strobe edge to strobe fall, clk at the comparison time
task automatic trigger_edges(input real compare_ns);
    strobe = 1'b1;
    #(compare_ns * 1ns) clk = 1'b1;
    #5ns clk = 1'b0;
    #1ns sclk = 1'b1;
    #2ns strobe = 1'b0;
    sclk = 1'b0;
endtask

`ifndef GEODE_TRIGGER_EDGES_ONLY

// The probe is updated every 250 ps over the 4 ns before the strobe, which is
// more than ten time constants of the buffer's pole. The pole is solved
// exactly for a probe that moves linearly between updates, and a straight
// line between 250 ps updates of the bench sine is within 10 uV of it. The
// module gives real probe and the function probe_level(at_ns).
localparam integer PROBE_UPDATES = 16;
localparam real    PROBE_STEP_NS = 0.25;

task automatic track_probe(input real strobe_ns);
    real at_ns;
    for (int k = PROBE_UPDATES; k >= 0; k--) begin
        at_ns = strobe_ns - k * PROBE_STEP_NS;
        #(at_ns * 1ns - $realtime);
        probe = probe_level(at_ns);
    end
endtask

`endif
