// ---------------------------------------------------------------------------
// duclna_model_tb.sv  tone segments into the model, samples out
// ---------------------------------------------------------------------------
// Each stimulus line "settle_ns window_ns amplitude1 frequency1 amplitude2
// frequency2" plays two sine tones from phase zero; the output is written
// during the window only, one "segment time vout" line a sample. The input
// changes half a step after the model's sample, so that neither races.
`timescale 1ps / 1fs

module duclna_model_tb #(
    parameter      PARAMETERS = "duclna_model.par",
    parameter      STIMULUS   = "stimulus.txt",
    parameter      SAMPLES    = "samples.txt",
    parameter int  CODE       = 4,
    parameter bit  NOISE      = 1'b0
);

    localparam real STEP_PS = 20.0;
    localparam real PI      = 3.14159265358979;

    real        vin, vout;
    logic [2:0] t;

    duclna_model #(.PARAMETERS(PARAMETERS), .STEP_PS(STEP_PS), .NOISE(NOISE)) dut (
        .vin(vin), .t(t), .vout(vout));

    initial begin
        int    stimulus, samples, count, segment, steps, settle;
        real   settle_ns, window_ns, amplitude1, frequency1, amplitude2, frequency2, time_s;
        string line;
        t       = CODE;
        vin     = 0.0;
        segment = 0;
        stimulus = $fopen(STIMULUS, "r");
        if (stimulus == 0) $fatal(1, "duclna_model_tb: cannot open %s", STIMULUS);
        samples = $fopen(SAMPLES, "w");
        if (samples == 0) $fatal(1, "duclna_model_tb: cannot write %s", SAMPLES);
        #(STEP_PS / 2.0);
        while ($fgets(line, stimulus) != 0) begin
            count = $sscanf(line, "%f %f %f %f %f %f", settle_ns, window_ns,
                            amplitude1, frequency1, amplitude2, frequency2);
            if (count != 6) $fatal(1, "duclna_model_tb: %s: garbled line: %s", STIMULUS, line);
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
        end
        $fclose(stimulus);
        $fclose(samples);
        $finish;
    end

endmodule
