// =============================================================================
// geode_channel_model.sv -- real-number model of the sampling channel
// =============================================================================

`timescale 1ns / 1fs

module geode_channel_model (
    input  real         probe,
    input  logic        strobe,
    input  logic        clk,
    input  logic        sclk,
    input  logic        rst_n,
    input  logic        record_start,
    input  logic        calibrate,
    input  logic [1:0]  first_rung,
    input  logic [5:0]  n_comp,
    output logic        dout,
    output logic [9:0]  code,
    output logic [30:0] t,
    output logic [4:0]  b,
    output logic        point_done,
    output logic [9:0]  result,
    output logic        clip,
    output logic        timeout
);

    localparam real PI = 3.14159265358979;

    // -------------------------------------------------------------------------
    // Parameters, read from the characterisation of one corner
    // -------------------------------------------------------------------------

    // buffer: fe = shift + gain x + quadratic x^2 + cubic x^3, x = probe - centre
    real centre;
    real buffer_shift;
    real buffer_gain;
    real buffer_quadratic;
    real buffer_cubic;
    real pole_hz;

    // track-and-hold: pedestal = p0 + p1 x + p2 x^2, x = probe - centre
    real pedestal_v;
    real pedestal_slope;
    real pedestal_curve;

    // comparator: trips where held = ref + offset, offset in r = ref - vofs,
    // plus memory after a high decision (the trip's shift in held, measured
    // after a real high and a real low comparison)
    real vofs;
    real trip_v;
    real trip_slope;
    real trip_curve;
    real trip_memory;

    // noise, rms volts (estimates from .noise and kT/C)
    real noise_buffer;
    real noise_ktc;
    real noise_comp;
    real noise_dac;
    integer seed;

    // DAC: level of every code, or the nominal transfer
    real dac_level [0:1023];

    // -------------------------------------------------------------------------
    // Parameter file
    // -------------------------------------------------------------------------

    task automatic load(input string path);
        integer file;
        integer fields;
        integer index;
        integer loaded;
        string  name;
        string  suffix;
        real    value;
        bit     nominal_dac;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "geode_channel_model: cannot open %s", path);
        loaded = 0;
        nominal_dac = 0;
        for (index = 0; index < 1024; index++) dac_level[index] = -1.0e9;

        while (!$feof(file)) begin
            fields = $fscanf(file, "%s %f\n", name, value);
            if (fields != 2) $fatal(1, "geode_channel_model: %s: unreadable line after %0d values", path, loaded);
            loaded++;
            if (name == "centre") centre = value;
            else if (name == "buffer_shift") buffer_shift = value;
            else if (name == "buffer_gain") buffer_gain = value;
            else if (name == "buffer_quadratic") buffer_quadratic = value;
            else if (name == "buffer_cubic") buffer_cubic = value;
            else if (name == "pole_hz") pole_hz = value;
            else if (name == "pedestal_v") pedestal_v = value;
            else if (name == "pedestal_slope") pedestal_slope = value;
            else if (name == "pedestal_curve") pedestal_curve = value;
            else if (name == "vofs") vofs = value;
            else if (name == "trip_v") trip_v = value;
            else if (name == "trip_slope") trip_slope = value;
            else if (name == "trip_curve") trip_curve = value;
            else if (name == "trip_memory") trip_memory = value;
            else if (name == "noise_buffer") noise_buffer = value;
            else if (name == "noise_ktc") noise_ktc = value;
            else if (name == "noise_comp") noise_comp = value;
            else if (name == "noise_dac") noise_dac = value;
            else if (name == "seed") seed = $rtoi(value);
            else if (name == "dac_nominal") nominal_dac = (value != 0.0);
            else if (name.len() > 4 && name.substr(0, 3) == "dac_") begin
                suffix = name.substr(4, name.len() - 1);
                index = suffix.atoi();
                if (index < 0 || index > 1023)
                    $fatal(1, "geode_channel_model: %s: %s out of range", path, name);
                dac_level[index] = value;
            end else begin
                $fatal(1, "geode_channel_model: %s: unknown parameter %s", path, name);
            end
        end
        $fclose(file);

        // nominal transfer, 0.9 V over 1024 codes about vofs
        if (nominal_dac)
            for (index = 0; index < 1024; index++)
                dac_level[index] = vofs + 0.9 * (index - 512) / 1024.0;
        for (index = 0; index < 1024; index++)
            if (dac_level[index] < -1.0e8)
                $fatal(1, "geode_channel_model: %s gives no level for code %0d", path, index);
        if (pole_hz <= 0.0 || noise_buffer < 0.0 || noise_ktc < 0.0 || noise_comp < 0.0
            || noise_dac < 0.0)
            $fatal(1, "geode_channel_model: %s holds a pole or noise out of range", path);
    endtask

    initial begin
        string path;
        if (!$value$plusargs("model=%s", path))
            $fatal(1, "geode_channel_model: no +model=FILE given");
        load(path);
    end

    // -------------------------------------------------------------------------
    // Buffer: static cubic, then one pole
    // -------------------------------------------------------------------------

    function automatic real buffer_static(input real level);
        real x;
        x = level - centre;
        return buffer_shift + buffer_gain * x + buffer_quadratic * x * x + buffer_cubic * x * x * x;
    endfunction

    // The pole is solved exactly for an input that moves linearly between
    // two updates of probe, so the step of the bench's probe updates does
    // not enter the result.
    real     fe;
    real     fe_target;
    realtime fe_time;
    bit      fe_started = 0;

    task automatic advance_pole();
        real tau;
        real span;
        real target;
        real slope;
        real decay;
        tau = 1.0 / (2.0 * PI * pole_hz);
        target = buffer_static(probe);
        if (!fe_started) begin
            fe = target;
            fe_started = 1;
        end else begin
            span = ($realtime - fe_time) * 1.0e-9;
            if (span > 0.0) begin
                slope = (target - fe_target) / span;
                decay = $exp(-span / tau);
                fe = target - slope * tau + (fe - fe_target + slope * tau) * decay;
            end
        end
        fe_target = target;
        fe_time = $realtime;
    endtask

    always @(probe) advance_pole();

    // -------------------------------------------------------------------------
    // Track-and-hold: pedestal, buffer noise and kT/C frozen at the strobe
    // -------------------------------------------------------------------------

    function automatic real pedestal(input real level);
        real x;
        x = level - centre;
        return pedestal_v + pedestal_slope * x + pedestal_curve * x * x;
    endfunction

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    real held;

    always @(posedge strobe) begin
        advance_pole();
        held = fe + pedestal(probe) + noise_buffer * gaussian() + noise_ktc * gaussian();
    end

    // -------------------------------------------------------------------------
    // DAC and comparator
    // -------------------------------------------------------------------------

    function automatic real trip_offset(input real reference);
        real r;
        r = reference - vofs;
        return trip_v + trip_slope * r + trip_curve * r * r;
    endfunction

    real ref_level;

    // dout still holds the previous decision when the comparison is made
    always @(posedge clk) begin
        ref_level = dac_level[code] + noise_dac * gaussian();
        dout <= (held + noise_comp * gaussian()
                 > ref_level + trip_offset(ref_level) + (dout ? trip_memory : 0.0));
    end

    initial dout = 1'b0;

    // -------------------------------------------------------------------------
    // Search controller, unchanged
    // -------------------------------------------------------------------------

    geode_search search (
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

endmodule
