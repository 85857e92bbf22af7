// ---------------------------------------------------------------------------
// duclna_model.sv  real-number passband model of the amplifier, both modes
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
    input  logic       en,    // 1 = on, 0 = power-down; static level from the chip's logic
    input  logic       lg,    // 1 = low gain, 0 = high gain; static level
    output real        vout   // mixer-load voltage, differential (V)
);

    localparam real K_BOLTZMANN = 1.380649e-23;
    localparam real T_ZERO      = 290.0;
    localparam real R_PORT      = 100.0;
    localparam real PI          = 3.14159265358979;
    localparam int  CODES       = 8;
    localparam int  PER_MODE    = 3 + 3 * CODES;      // a1, a3, nf_est_db; centre, q, peak a code
    localparam int  NAMES       = 2 + 2 * PER_MODE;   // b1, b3 and both gain modes

    // Power-down and wake-up: fixed delays from en's edge to the output's (the model's document,
    // section "Power-down and wake-up"). When en falls the transistors' output drops 10 dB within
    // 2-6 ns (the followers' header opens), then falls with the cascode gates' 20 kohm feeds
    // (27 ns with their bypass) and the input gates' discharge: 40 dB down 70-105 ns after
    // the edge over the four corners (schematic, a -40 dBm tone; slow the latest).
    // SLEEP_NS, 150 ns, is the latest rounded up: the output is zero from there on.
    // When en rises the input gates recharge through the loop's 24 kohm pull-up, its 2.5 kohm
    // filter and the 10 kohm feeds into 27 pF of gate and dc-block capacitance: the gain is
    // within 1 dB of its settled value 0.49-0.97 us after the edge (slow_cold the latest;
    // the wake_up row's bench reads 1.1 us there on the extracted core, and the row allows
    // 2 us). WAKE_NS, 1.2 us, is the latest rounded up: the output
    // stays zero until then and is the settled gain after. Each is the latest so that a
    // chip's sequencing that waits for the model waits long enough for the circuit.
    localparam real SLEEP_NS = 150.0;
    localparam real WAKE_NS  = 1200.0;

    // parameters, each gain mode m (0 high, 1 low) its own input stage, tank and noise
    real b1, b3;
    real a1 [0:1];
    real a3 [0:1];
    real nf_est_db [0:1];
    real centre [0:2*CODES-1];   // [CODES m + code]
    real q      [0:2*CODES-1];
    real peak   [0:2*CODES-1];

    // tank coefficients, [CODES m + code]
    real feed   [0:2*CODES-1];
    real back1  [0:2*CODES-1];
    real back2  [0:2*CODES-1];

    // state
    real noise_sigma [0:1];
    real u, x, x1, x2, v, v1, v2;
    int  noise_seed;
    int  m, tank_index;

    // power state: en's last known level and the steps it has held it
    int  sleep_steps, wake_steps;
    bit  awake;           // the output follows the input
    bit  en_known;        // en was 0 or 1 at the last step
    bit  en_level;
    bit  first;
    int  held;

    // name of parameter index
    // b1, b3, then each mode: a1, a3, nf_est_db, centre_hz_code0-7, q_code0-7, peak_code0-7,
    // with _low after the quantity's name in low gain (a1_low, centre_hz_low_code3).
    function automatic string name_of(input int index);
        int    j;
        string mode;
        if (index == 0) return "b1";
        if (index == 1) return "b3";
        mode = (index - 2) / PER_MODE == 1 ? "_low" : "";
        j    = (index - 2) % PER_MODE;
        if (j == 0) return {"a1", mode};
        if (j == 1) return {"a3", mode};
        if (j == 2) return {"nf_est", mode, "_db"};
        j -= 3;
        if (j < CODES)     return $sformatf("centre_hz%s_code%0d", mode, j);
        if (j < 2 * CODES) return $sformatf("q%s_code%0d", mode, j - CODES);
        return $sformatf("peak%s_code%0d", mode, j - 2 * CODES);
    endfunction

    // parameters file
    // Lines "name = value", '#' comments; each name exactly once, nothing else.
    task automatic read_parameters;
        int    fd, count, index, read, base;
        string line, name, rest;
        real   value;
        real   values [0:NAMES-1];
        bit    seen   [0:NAMES-1];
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
                for (int k = 0; k < NAMES; k++)
                    if (name == name_of(k)) index = k;
                if (index < 0) $fatal(1, "duclna_model: %s: unknown name %s", PARAMETERS, name);
                if (seen[index]) $fatal(1, "duclna_model: %s: %s given twice", PARAMETERS, name);
                seen[index]   = 1'b1;
                values[index] = value;
            end
        end
        $fclose(fd);
        read = 0;
        for (int k = 0; k < NAMES; k++) read += seen[k];
        if (read != NAMES)
            $fatal(1, "duclna_model: %s: %0d of %0d parameters missing", PARAMETERS, NAMES - read, NAMES);
        b1 = values[0];
        b3 = values[1];
        for (int mode = 0; mode < 2; mode++) begin
            base            = 2 + mode * PER_MODE;
            a1[mode]        = values[base];
            a3[mode]        = values[base + 1];
            nf_est_db[mode] = values[base + 2];
            for (int k = 0; k < CODES; k++) begin
                centre[CODES * mode + k] = values[base + 3 + k];
                q[CODES * mode + k]      = values[base + 3 + CODES + k];
                peak[CODES * mode + k]   = values[base + 3 + 2 * CODES + k];
            end
        end
        if (b1 <= 0.0 || a1[0] <= 0.0 || a1[1] <= 0.0)
            $fatal(1, "duclna_model: %s: a1, a1_low and b1 must be positive", PARAMETERS);
        if (b3 >= 0.0 || a3[0] >= 0.0 || a3[1] >= 0.0)
            $fatal(1, "duclna_model: %s: a3, a3_low and b3 must be negative (compressive)", PARAMETERS);
        for (int mode = 0; mode < 2; mode++)
            if (nf_est_db[mode] < 0.0 || nf_est_db[mode] > 20.0)
                $fatal(1, "duclna_model: %s: a noise figure estimate outside 0-20 dB", PARAMETERS);
        for (int k = 0; k < 2 * CODES; k++)
            if (centre[k] < 1.0e9 || centre[k] > 5.0e9 || q[k] < 0.5 || q[k] > 100.0 || peak[k] <= 0.0)
                $fatal(1, "duclna_model: %s: code %0d%s: centre, q or peak out of range", PARAMETERS,
                       k % CODES, k < CODES ? "" : " (low gain)");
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

    // tank of code k in mode m: H(s) = peak (w / q) s / (s^2 + (w / q) s + w^2), w = 2 pi centre
    // Bilinear transform, prewarped so that the centre w maps exactly:
    // v[n] = feed (x[n] - x[n-2]) - back1 v[n-1] - back2 v[n-2]
    task automatic tank_coefficients;
        real step, w, bandwidth, warp, denominator;
        int  index;
        step = STEP_PS * 1.0e-12;
        for (int mode = 0; mode < 2; mode++) begin
            for (int k = 0; k < CODES; k++) begin
                index         = CODES * mode + k;
                w             = 2.0 * PI * centre[CODES * mode + k];
                bandwidth     = w / q[index];
                warp          = w / $tan(w * step / 2.0);
                denominator   = warp * warp + bandwidth * warp + w * w;
                feed[index]   = peak[index] * bandwidth * warp / denominator;
                back1[index]  = 2.0 * (w * w - warp * warp) / denominator;
                back2[index]  = (warp * warp - bandwidth * warp + w * w) / denominator;
            end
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

    // power state at each step
    // en's level at the first step counts as held since long before (the chip powered and
    // settled, or off); a new level starts its count. On wakes WAKE_NS after en rises, off
    // sleeps SLEEP_NS after it falls; a pulse shorter than its delay leaves the state as it
    // was. An unknown en sleeps at once, and a known level after it counts as a new level.
    task automatic power_state;
        if ($isunknown(en)) begin
            en_known = 1'b0;
            awake    = 1'b0;
        end else if (first || !en_known || en != en_level) begin
            held     = first ? wake_steps + sleep_steps : 0;
            en_known = 1'b1;
            en_level = en;
        end else if (held < wake_steps + sleep_steps) begin
            held++;
        end
        first = 1'b0;
        if (en_known && en_level && held >= wake_steps) awake = 1'b1;
        if (en_known && !en_level && held >= sleep_steps) awake = 1'b0;
    endtask

    initial begin
        read_parameters();
        tank_coefficients();
        // excess noise at the incident voltage, (F - 1) k T0 R_PORT one-sided, white to 1/(2 STEP)
        for (int mode = 0; mode < 2; mode++)
            noise_sigma[mode] = $sqrt((10.0 ** (nf_est_db[mode] / 10.0) - 1.0) * K_BOLTZMANN * T_ZERO
                                      * R_PORT / (2.0 * STEP_PS * 1.0e-12));
        noise_seed  = SEED;
        sleep_steps = $rtoi(SLEEP_NS * 1.0e3 / STEP_PS + 0.5);
        wake_steps  = $rtoi(WAKE_NS * 1.0e3 / STEP_PS + 0.5);
        awake       = 1'b0;
        en_known    = 1'b0;
        first       = 1'b1;
        held        = 0;
        clear_state();
        forever begin
            #(STEP_PS);
            power_state();
            // off, or an unknown trim code or gain mode: output held at zero
            if (!awake || $isunknown(t) || $isunknown(lg)) begin
                clear_state();
            end else begin
                m          = lg;
                tank_index = CODES * m + t;
                // input-referred noise
                u    = vin + (NOISE ? noise_sigma[m] * gaussian() : 0.0);
                // input stage, incident voltage to tank
                x    = cubic(u, a1[m], a3[m]);
                // tank
                v    = feed[tank_index] * (x - x2) - back1[tank_index] * v1 - back2[tank_index] * v2;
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
