// ---------------------------------------------------------------------------
// duclna_model.sv  real-number passband model of the amplifier
// ---------------------------------------------------------------------------
`timescale 1ps / 1fs

module duclna_model #(
    parameter      PARAMETERS = "duclna_model.par",  // written per corner by model/bench.py
    parameter real STEP_PS    = 20.0,                 // at most 1/(20 x 2.48 GHz) = 20.16 ps
    parameter bit  NOISE      = 1'b1,
    parameter int  SEED       = 1
) (
    input  real        vin,   // port's incident voltage, differential (V)
    input  logic [2:0] t,     // trim code, static
    output real        vout   // mixer-load voltage, differential (V)
);

    localparam real K_BOLTZMANN = 1.380649e-23;
    localparam real T_ZERO      = 290.0;
    localparam real R_PORT      = 100.0;
    localparam real PI          = 3.14159265358979;
    localparam int  NAMES       = 29;

    // parameters
    real a1, a3, b1, b3, nf_est_db;
    real centre [0:7];
    real q      [0:7];
    real peak   [0:7];

    // tank coefficients per code
    real feed   [0:7];
    real back1  [0:7];
    real back2  [0:7];

    // state
    real noise_sigma;
    real u, x, x1, x2, v, v1, v2;
    int  noise_seed;

    // parameters file
    // Lines "name = value", '#' comments; each name exactly once, nothing else.
    task automatic read_parameters;
        int    fd, count, index, read;
        string line, name, rest;
        real   value;
        bit    seen [0:NAMES-1];
        fd = $fopen(PARAMETERS, "r");
        if (fd == 0) $fatal(1, "duclna_model: cannot open parameters file %s", PARAMETERS);
        for (int k = 0; k < NAMES; k++) seen[k] = 1'b0;
        while ($fgets(line, fd) != 0) begin
            count = $sscanf(line, "%s = %f %s", name, value, rest);
            // blank lines and comments pass
            if (count > 0 && name.substr(0, 0) != "#") begin
                if (count != 2 || value != value || value > 1.0e300 || value < -1.0e300)
                    $fatal(1, "duclna_model: %s: garbled line: %s", PARAMETERS, line);
                index = -1;
                if (name == "a1")        begin a1 = value;        index = 0; end
                if (name == "a3")        begin a3 = value;        index = 1; end
                if (name == "b1")        begin b1 = value;        index = 2; end
                if (name == "b3")        begin b3 = value;        index = 3; end
                if (name == "nf_est_db") begin nf_est_db = value; index = 4; end
                for (int k = 0; k < 8; k++) begin
                    if (name == $sformatf("centre_hz_code%0d", k)) begin centre[k] = value; index = 5 + k;  end
                    if (name == $sformatf("q_code%0d", k))         begin q[k] = value;      index = 13 + k; end
                    if (name == $sformatf("peak_code%0d", k))      begin peak[k] = value;   index = 21 + k; end
                end
                if (index < 0) $fatal(1, "duclna_model: %s: unknown name %s", PARAMETERS, name);
                if (seen[index]) $fatal(1, "duclna_model: %s: %s given twice", PARAMETERS, name);
                seen[index] = 1'b1;
            end
        end
        $fclose(fd);
        read = 0;
        for (int k = 0; k < NAMES; k++) read += seen[k];
        if (read != NAMES)
            $fatal(1, "duclna_model: %s: %0d of %0d parameters missing", PARAMETERS, NAMES - read, NAMES);
        if (a1 <= 0.0 || b1 <= 0.0)
            $fatal(1, "duclna_model: %s: a1 and b1 must be positive", PARAMETERS);
        if (a3 >= 0.0 || b3 >= 0.0)
            $fatal(1, "duclna_model: %s: a3 and b3 must be negative (compressive)", PARAMETERS);
        if (nf_est_db < 0.0 || nf_est_db > 20.0)
            $fatal(1, "duclna_model: %s: nf_est_db outside 0-20 dB", PARAMETERS);
        for (int k = 0; k < 8; k++)
            if (centre[k] < 1.0e9 || centre[k] > 5.0e9 || q[k] < 0.5 || q[k] > 100.0 || peak[k] <= 0.0)
                $fatal(1, "duclna_model: %s: code %0d: centre, q or peak out of range", PARAMETERS, k);
    endtask

    // memoryless cubic y = linear u + third u^3
    // Held at its peak beyond the turning point, so that an overdriven stage
    // saturates instead of folding back.
    function automatic real cubic(input real input_value, input real linear, input real third);
        real turn, clipped;
        turn    = $sqrt(-linear / (3.0 * third));
        clipped = input_value > turn ? turn : (input_value < -turn ? -turn : input_value);
        return linear * clipped + third * clipped * clipped * clipped;
    endfunction

    // tank of code k: H(s) = peak_k (w_k / q_k) s / (s^2 + (w_k / q_k) s + w_k^2)
    // Bilinear transform, prewarped so that the centre w_k maps exactly:
    // v[n] = feed (x[n] - x[n-2]) - back1 v[n-1] - back2 v[n-2]
    task automatic tank_coefficients;
        real step, w, bandwidth, warp, denominator;
        step = STEP_PS * 1.0e-12;
        for (int k = 0; k < 8; k++) begin
            w           = 2.0 * PI * centre[k];
            bandwidth   = w / q[k];
            warp        = w / $tan(w * step / 2.0);
            denominator = warp * warp + bandwidth * warp + w * w;
            feed[k]     = peak[k] * bandwidth * warp / denominator;
            back1[k]    = 2.0 * (w * w - warp * warp) / denominator;
            back2[k]    = (warp * warp - bandwidth * warp + w * w) / denominator;
        end
    endtask

    // zero-mean, unit-variance sample
    // $dist_normal returns an integer: a deviation of 1e6 keeps six digits.
    function automatic real gaussian;
        return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    endfunction

    task automatic clear_state;
        x1   = 0.0;
        x2   = 0.0;
        v1   = 0.0;
        v2   = 0.0;
        vout = 0.0;
    endtask

    initial begin
        read_parameters();
        tank_coefficients();
        // excess noise at the incident voltage, (F - 1) k T0 R_PORT one-sided, white to 1/(2 STEP)
        noise_sigma = $sqrt((10.0 ** (nf_est_db / 10.0) - 1.0) * K_BOLTZMANN * T_ZERO * R_PORT
                            / (2.0 * STEP_PS * 1.0e-12));
        noise_seed  = SEED;
        clear_state();
        forever begin
            #(STEP_PS);
            // unknown trim code: output held at zero
            if ($isunknown(t)) begin
                clear_state();
            end else begin
                // input-referred noise
                u    = vin + (NOISE ? noise_sigma * gaussian() : 0.0);
                // input stage, incident voltage to tank
                x    = cubic(u, a1, a3);
                // tank
                v    = feed[t] * (x - x2) - back1[t] * v1 - back2[t] * v2;
                // buffer, tank to mixer load
                vout = cubic(v, b1, b3);
                x2   = x1;
                x1   = x;
                v2   = v1;
                v1   = v;
            end
        end
    end

endmodule
