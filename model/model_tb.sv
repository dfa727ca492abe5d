// Drives the HurryWake model for its mismatch draws, its tone records and its DC codes.
`timescale 1ns / 1ps

module model_tb;

    localparam real PERIOD_NS = 62.5;
    localparam real PI = 3.14159265358979;

    logic       clk = 1'b0;
    logic       pd = 1'b1;
    real        vin = 0.0;
    logic [9:0] data;
    logic       valid, ready;
    logic [5:0] trim;

    hurrywake_model model (
        .clk   (clk),
        .pd    (pd),
        .vin   (vin),
        .data  (data),
        .valid (valid),
        .ready (ready),
        .trim  (trim)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    string mode, path;
    int    out, draws, samples, tone_bin, seed;
    real   amplitude, centre;

    // TONE SOURCE
    // updated every nanosecond, so that the model reads its slope at the sampling instant
    bit  tone_on = 1'b0;
    real tone_hz;

    always #1.0 if (tone_on) vin = centre + amplitude * $sin(2.0 * PI * tone_hz * $realtime * 1.0e-9);

    task automatic wake();
        pd = 1'b1;
        #(4 * PERIOD_NS);
        pd = 1'b0;
        wait (ready);
    endtask

    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: no +mode");
        if (!$value$plusargs("out=%s", path)) $fatal(1, "model_tb: no +out");
        if (!$value$plusargs("draws=%d", draws)) draws = 1;
        out = $fopen(path, "w");
        if (out == 0) $fatal(1, "model_tb: cannot write %s", path);

        // One stream of draws from a fixed seed, since the first draws of neighbouring seeds are
        // correlated in $dist_normal. A further stream for the spread of the DNL figure gives its
        // own seed.
        if (!$value$plusargs("mismatch_seed=%d", seed)) seed = 1000;
        model.mismatch_seed = seed;
        model.noise_seed = 5000;

        // MISMATCH DRAWS
        if (mode == "draws") begin
            for (int draw = 0; draw < draws; draw++) begin
                model.draw_array(1'b1);
                $fwrite(out, "draw %0d", draw);
                for (int plate = 0; plate < 11; plate++) $fwrite(out, " %.6f", model.plate_ff[plate]);
                $fwrite(out, "\n");
            end

        // TONE RECORDS
        // a coherent full-scale tone, every draw from its own wake-up
        end else if (mode == "tone") begin
            if (!$value$plusargs("samples=%d", samples)) samples = 1024;
            if (!$value$plusargs("bin=%d", tone_bin)) tone_bin = 501;
            amplitude = model.vref / 2.0;
            centre = model.vref / 2.0;
            tone_hz = tone_bin * 1.0e6 / samples;
            for (int draw = 0; draw < draws; draw++) begin
                model.draw_array(1'b1);
                tone_on = 1'b1;
                wake();
                $fwrite(out, "tone %0d %0d", draw, tone_bin);
                @(posedge valid);
                for (int sample = 0; sample < samples; sample++) begin
                    @(posedge valid);
                    #1;
                    $fwrite(out, " %0d", data);
                end
                $fwrite(out, "\n");
                tone_on = 1'b0;
            end

        // DC CODES
        // the six inputs of the macro bench, from one wake-up at its nominal array, the next
        // input applied as each code is valid
        end else if (mode == "dc") begin
            real inputs [6];
            int  ideal [6];
            ideal = '{1002, 21, 769, 254, 513, 510};
            for (int index = 0; index < 6; index++) inputs[index] = (ideal[index] + 0.5) * model.vref / 1024.0;
            model.draw_array(1'b0);
            vin = inputs[0];
            wake();
            $fwrite(out, "trim_code = %0d\n", trim);
            for (int index = 0; index < 6; index++) begin
                @(posedge valid);
                #1;
                $fwrite(out, "ideal_%0d = %0d\n", index + 1, ideal[index]);
                $fwrite(out, "code_%0d = %0d\n", index + 1, data);
                if (index < 5) vin = inputs[index + 1];
            end

        // SINE RECORD
        // the whole-macro sine deck's pd release and tone on the same clock, at the nominal
        // array, each code written with its sampling instant (the top plate opening)
        end else if (mode == "sine") begin
            real     start_ns, phase_rad, release_ns;
            realtime sampled_ns;
            longint  whole_ns;
            int      conversions;
            if (!$value$plusargs("tone_hz=%f", tone_hz)) $fatal(1, "model_tb: no +tone_hz");
            if (!$value$plusargs("tone_start_ns=%f", start_ns)) $fatal(1, "model_tb: no +tone_start_ns");
            if (!$value$plusargs("tone_phase_rad=%f", phase_rad)) $fatal(1, "model_tb: no +tone_phase_rad");
            if (!$value$plusargs("release_ns=%f", release_ns)) $fatal(1, "model_tb: no +release_ns");
            if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "model_tb: no +conversions");
            model.draw_array(1'b0);

            // A 0.25 ns grid holds every clock edge, so the model reads the tone's value and
            // slope at the edge itself.
            fork
                forever begin
                    vin = model.vref / 2.0 + model.vref / 2.0
                        * $sin(2.0 * PI * tone_hz * ($realtime - start_ns) * 1.0e-9 + phase_rad);
                    #0.25;
                end
            join_none

            #(release_ns);
            pd = 1'b0;
            wait (ready);
            $fwrite(out, "ready_ns = %.4f\n", $realtime);
            $fwrite(out, "trim_code = %0d\n", trim);
            for (int conversion = 1; conversion <= conversions; conversion++) begin
                @(posedge model.topsw_open);
                sampled_ns = $realtime;
                @(posedge valid);
                #1;
                whole_ns = $rtoi(sampled_ns);
                $fwrite(out, "conversion %0d %0d %0d %.6f\n", conversion, data, whole_ns, sampled_ns - whole_ns);
            end
        end else begin
            $fatal(1, "model_tb: unknown mode %s", mode);
        end

        $fclose(out);
        $finish;
    end

endmodule
