// ---------------------------------------------------------------------------
// duclna_model_tb.sv  the model's self-checking testbench, and its tone player
// ---------------------------------------------------------------------------
// Two top modules; iverilog elaborates the one named by -s.
//   duclna_model_tb    self-checking: gain in both modes, power-down and wake-up, unknown
//                      levels on en and lg; ends with "duclna_model_tb: PASS" or $fatal
//   duclna_model_play  tone segments into the model, samples out (model/bench.py)
// Both change the model's inputs half a step after its samples, so that neither races.
`timescale 1ps / 1fs

// ---------------------------------------------------------------------------
// self-checking testbench
// ---------------------------------------------------------------------------
// Runs the model (NOISE = 0) on one parameters file at one trim code, with a tone at
// 2.44 GHz: 244 whole periods in each 100 ns reading window of 5000 steps. Each gain is
// read by a DFT over the window and compared with the model's own parameters,
// a1 b1 peak |H(2.44 GHz)| of the mode, within 0.5 % (the bilinear tank's 20 ps step
// departs from |H| by 0.13 % or less in the band).
module duclna_model_tb #(
    parameter      PARAMETERS = "duclna_model.par",
    parameter int  CODE       = 3
);

    localparam real STEP_PS   = 20.0;
    localparam real PI        = 3.14159265358979;
    localparam real FREQUENCY = 2.44e9;
    localparam real AMPLITUDE = 1.0e-4;     // -67 dBm incident: the cubics' share is 1e-5 or less
    localparam real SETTLE_NS = 20.0;       // tank rings down in Q / (pi f), near 1 ns
    localparam real WINDOW_NS = 100.0;
    localparam real TOLERANCE = 0.005;

    real        vin, vout;
    logic [2:0] t;
    logic       en, lg;
    real        now_s;
    int         checks, failures;

    duclna_model #(.PARAMETERS(PARAMETERS), .STEP_PS(STEP_PS), .NOISE(1'b0)) dut (
        .vin(vin), .t(t), .en(en), .lg(lg), .vout(vout));

    // the tone, from time zero, updated half a step after each of the model's samples
    initial begin
        vin = 0.0;
        #(STEP_PS / 2.0);
        forever begin
            now_s = $realtime * 1.0e-12;
            vin   = AMPLITUDE * $sin(2.0 * PI * FREQUENCY * now_s);
            #(STEP_PS);
        end
    end

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("duclna_model_tb: FAIL: %s", what);
        end
    endtask

    // the model's own gain at the tone in mode m: a1 b1 peak |H|
    function automatic real expected_gain(input int m);
        int  index;
        real ratio, detune;
        index  = 8 * m + CODE;
        ratio  = FREQUENCY / dut.centre[index];
        detune = dut.q[index] * (ratio - 1.0 / ratio);
        return dut.a1[m] * dut.b1 * dut.peak[index] / $sqrt(1.0 + detune * detune);
    endfunction

    // gain over the next window, by a DFT of the model's output against the tone
    task automatic read_gain(output real gain);
        real in_phase, quadrature, sample_s;
        int  steps;
        steps      = $rtoi(WINDOW_NS * 1.0e3 / STEP_PS + 0.5);
        in_phase   = 0.0;
        quadrature = 0.0;
        for (int n = 0; n < steps; n++) begin
            #(STEP_PS);
            sample_s    = ($realtime - STEP_PS / 2.0) * 1.0e-12;   // the model's last sample
            in_phase   += vout * $sin(2.0 * PI * FREQUENCY * sample_s);
            quadrature += vout * $cos(2.0 * PI * FREQUENCY * sample_s);
        end
        gain = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / steps / AMPLITUDE;
    endtask

    // settles, then reads the gain and compares it with mode m's
    task automatic check_gain(input int m, input string what);
        real gain, expected;
        #(SETTLE_NS * 1.0e3);
        read_gain(gain);
        expected = expected_gain(m);
        $display("duclna_model_tb: %s: gain %.4f dB, expected %.4f dB", what,
                 20.0 * $log10(gain), 20.0 * $log10(expected));
        check(gain > (1.0 - TOLERANCE) * expected && gain < (1.0 + TOLERANCE) * expected, what);
    endtask

    // over steps samples: all zero (zero = 1), or none of the last quarter zero (zero = 0)
    task automatic check_output(input real span_ns, input bit zero, input string what);
        int steps, zeros, tail;
        steps = $rtoi(span_ns * 1.0e3 / STEP_PS + 0.5);
        zeros = 0;
        tail  = 0;
        for (int n = 0; n < steps; n++) begin
            #(STEP_PS);
            if (vout == 0.0) begin
                zeros++;
                if (n >= steps - steps / 4) tail++;
            end
        end
        if (zero) check(zeros == steps, $sformatf("%s: %0d of %0d samples zero", what, zeros, steps));
        else      check(tail == 0, $sformatf("%s: %0d zero samples at the end", what, tail));
    endtask

    initial begin
        real sleep_ns, wake_ns;
        checks   = 0;
        failures = 0;
        t        = CODE;
        en       = 1'b1;
        lg       = 1'b0;
        sleep_ns = dut.SLEEP_NS;
        wake_ns  = dut.WAKE_NS;
        #(STEP_PS / 2.0);

        // gain in each mode; lg takes effect at the next sample
        check_gain(0, "high gain (en 1, lg 0)");
        lg = 1'b1;
        check_gain(1, "low gain (en 1, lg 1)");
        lg = 1'b0;
        check_gain(0, "high gain again");

        // power-down: on until SLEEP_NS after en falls, then zero until WAKE_NS after it rises
        en = 1'b0;
        check_output(sleep_ns - 2.0 * STEP_PS / 1.0e3, 1'b0, "en low, within the sleep delay");
        #(3.0 * STEP_PS);
        check_output(300.0, 1'b1, "en low, after the sleep delay");
        en = 1'b1;
        check_output(wake_ns - 2.0 * STEP_PS / 1.0e3, 1'b1, "en high, within the wake delay");
        #(3.0 * STEP_PS);
        check_gain(0, "high gain after wake-up");

        // a low pulse shorter than the sleep delay leaves the model on
        en = 1'b0;
        #(sleep_ns * 0.5e3);
        en = 1'b1;
        check_output(sleep_ns, 1'b0, "en low for half the sleep delay");

        // unknown levels: the output stops at the next sample
        en = 1'bx;
        #(STEP_PS);
        check_output(100.0, 1'b1, "en x");
        en = 1'b1;     // a known level after an unknown one is a new level: wake delay
        check_output(wake_ns - 2.0 * STEP_PS / 1.0e3, 1'b1, "en high after x, within the wake delay");
        #(3.0 * STEP_PS);
        check_gain(0, "high gain after x on en");
        en = 1'bz;
        #(STEP_PS);
        check_output(100.0, 1'b1, "en z");
        en = 1'b1;
        #(wake_ns * 1.0e3 + 2.0 * STEP_PS);
        lg = 1'bx;
        #(STEP_PS);
        check_output(100.0, 1'b1, "lg x");
        lg = 1'bz;
        check_output(100.0, 1'b1, "lg z");
        lg = 1'b1;     // lg known again: the output follows at once
        check_gain(1, "low gain after z on lg");
        lg = 1'b0;
        t  = 3'bx1x;
        #(STEP_PS);
        check_output(100.0, 1'b1, "trim code x");
        t  = CODE;
        check_gain(0, "high gain after x on the trim code");

        // starting off: en low at time zero is off from the start (checked by the player's tests)
        if (failures) $fatal(1, "duclna_model_tb: %0d of %0d checks failed", failures, checks);
        $display("duclna_model_tb: PASS, %0d checks, sleep %.0f ns, wake %.0f ns", checks, sleep_ns, wake_ns);
        $finish;
    end

endmodule

// ---------------------------------------------------------------------------
// tone player
// ---------------------------------------------------------------------------
// Each stimulus line "settle_ns window_ns amplitude1 frequency1 amplitude2 frequency2
// code en lg" plays two sine tones from phase zero at that trim code and those levels
// (en and lg each 0, 1, x or z); the output is written during the window only, one
// "segment time vout" line a sample.
module duclna_model_play #(
    parameter      PARAMETERS = "duclna_model.par",
    parameter      STIMULUS   = "stimulus.txt",
    parameter      SAMPLES    = "samples.txt",
    parameter bit  NOISE      = 1'b0
);

    localparam real STEP_PS = 20.0;
    localparam real PI      = 3.14159265358979;

    real        vin, vout;
    logic [2:0] t;
    logic       en, lg;

    duclna_model #(.PARAMETERS(PARAMETERS), .STEP_PS(STEP_PS), .NOISE(NOISE)) dut (
        .vin(vin), .t(t), .en(en), .lg(lg), .vout(vout));

    function automatic logic level(input string text, input string line);
        if (text == "0") return 1'b0;
        if (text == "1") return 1'b1;
        if (text == "x") return 1'bx;
        if (text == "z") return 1'bz;
        $fatal(1, "duclna_model_play: %s: a level is 0, 1, x or z: %s", STIMULUS, line);
    endfunction

    initial begin
        int    stimulus, samples, count, segment, steps, settle, code;
        real   settle_ns, window_ns, amplitude1, frequency1, amplitude2, frequency2, time_s;
        string line, en_text, lg_text;
        vin     = 0.0;
        segment = 0;
        stimulus = $fopen(STIMULUS, "r");
        if (stimulus == 0) $fatal(1, "duclna_model_play: cannot open %s", STIMULUS);
        samples = $fopen(SAMPLES, "w");
        if (samples == 0) $fatal(1, "duclna_model_play: cannot write %s", SAMPLES);
        // the first segment's levels hold from time zero
        if ($fgets(line, stimulus) == 0) $fatal(1, "duclna_model_play: %s is empty", STIMULUS);
        while (1) begin
            count = $sscanf(line, "%f %f %f %f %f %f %d %s %s", settle_ns, window_ns,
                            amplitude1, frequency1, amplitude2, frequency2, code, en_text, lg_text);
            if (count != 9 || code < 0 || code > 7)
                $fatal(1, "duclna_model_play: %s: garbled line: %s", STIMULUS, line);
            t  = code;
            en = level(en_text, line);
            lg = level(lg_text, line);
            if (segment == 0) #(STEP_PS / 2.0);
            settle = $rtoi(settle_ns * 1.0e3 / STEP_PS + 0.5);
            steps  = settle + $rtoi(window_ns * 1.0e3 / STEP_PS + 0.5);
            for (int n = 0; n < steps; n++) begin
                time_s = n * STEP_PS * 1.0e-12;
                vin    = amplitude1 * $sin(2.0 * PI * frequency1 * time_s)
                       + amplitude2 * $sin(2.0 * PI * frequency2 * time_s);
                if (n >= settle) $fwrite(samples, "%0d %.12e %.12e\n", segment, time_s, vout);
                #(STEP_PS);
            end
            segment++;
            if ($fgets(line, stimulus) == 0) break;
        end
        $fclose(stimulus);
        $fclose(samples);
        $finish;
    end

endmodule
