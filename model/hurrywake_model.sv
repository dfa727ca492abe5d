// Real-number model of the HurryWake analog blocks around the control logic.
`timescale 1ns / 1ps

module hurrywake_model (
    input  logic       clk,
    input  logic       pd,          // asynchronous, active high
    input  real        vin,
    output logic [9:0] data,
    output logic       valid,
    output logic       ready,
    output logic [5:0] trim
);

    localparam int PLATES = 11;     // b0 to b9, then the termination unit bt
    localparam int TERMINATION = 10;

    // PARAMETERS OF THE CORNER
    real vref = 1.0;
    real unit_ff = 11.7;                // one unit to top, at this corner
    real unit_area_um2 = 7.5076;
    int  units [PLATES];
    real wiring_ff [PLATES];            // each plate's coupling to top beyond its units
    real parasitic_ff = 1000.0;         // the rest of the top plate's capacitance
    real threshold_mv = 0.0;            // comparator threshold at trim code 32, half-step cap out
    real trim_step_mv = 1.0;
    real trim_step_up_mv;               // above code 32; trim_step_mv unless given
    real half_step_mv = 0.5;
    real noise_mv = 0.0;                // estimate from .noise
    real kick_mv = 0.0;                 // threshold shift with the input floating on the top plate
    real trim_pedestal_mv = 0.0;        // top plate opened over grounded bottom plates
    real drift_mv_per_us = 0.0;         // top plate's drift while it floats
    localparam int POINTS = 16;
    localparam int LAG_POINTS = 64;
    int  held_points = 0;               // sampled error of an input held at DC, at its levels
    real held_level [POINTS];
    real held_pedestal_mv [POINTS];
    int  lag_points = 0;                // small-signal lag of the tracking sampler, at its levels
    real lag_level [LAG_POINTS];
    real lag_ns [LAG_POINTS];
    real lag_shift = 0.0;               // lags back to the level whose lag a moving input takes
    int  sine_points = 0;               // terms of the sine's sampled error beyond that lag
    real sine_level [POINTS];
    real offset_ns [POINTS];            // added to the lag
    real even_ns2_per_mv [POINTS];      // times the slope squared
    real first_extra_mv = 0.0;          // first sample after wake-up, beyond a held input's error
    real first_level = 0.98;            // input of that step
    real ready_delay_ns = 1000.0;       // bias start-up, not measured by the model bench

    int mismatch_seed = 1;
    int noise_seed = 1;

    // ARRAY
    real plate_ff [PLATES];
    real sum_ff;                        // every bottom plate
    real total_ff;                      // the top plate's whole capacitance

    // standard normal draws, one sequence for the units and one for the comparator
    function automatic real mismatch_draw();
        return $dist_normal(mismatch_seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real noise_draw();
        return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    endfunction

    // The kit scales one draw of 1% by 1/sqrt(area in um^2) for each unit.
    task automatic draw_array(input bit mismatch);
        real sigma;
        sigma = 0.01 / $sqrt(unit_area_um2);
        sum_ff = 0.0;
        for (int plate = 0; plate < PLATES; plate++) begin
            plate_ff[plate] = wiring_ff[plate];
            for (int unit = 0; unit < units[plate]; unit++) begin
                if (mismatch) plate_ff[plate] += unit_ff * (1.0 + sigma * mismatch_draw());
                else          plate_ff[plate] += unit_ff;
            end
            sum_ff += plate_ff[plate];
        end
        total_ff = sum_ff + parasitic_ff;
    endtask

    // CONFIGURATION
    initial begin
        string name;
        for (int plate = 0; plate < PLATES; plate++) begin
            units[plate] = plate == TERMINATION ? 1 : 1 << plate;
            wiring_ff[plate] = 0.0;
        end

        void'($value$plusargs("vref=%f", vref));
        void'($value$plusargs("unit_ff=%f", unit_ff));
        void'($value$plusargs("unit_area_um2=%f", unit_area_um2));
        void'($value$plusargs("parasitic_ff=%f", parasitic_ff));
        void'($value$plusargs("threshold_mv=%f", threshold_mv));
        void'($value$plusargs("trim_step_mv=%f", trim_step_mv));
        if (!$value$plusargs("trim_step_up_mv=%f", trim_step_up_mv)) trim_step_up_mv = trim_step_mv;
        void'($value$plusargs("half_step_mv=%f", half_step_mv));
        void'($value$plusargs("noise_mv=%f", noise_mv));
        void'($value$plusargs("kick_mv=%f", kick_mv));
        void'($value$plusargs("trim_pedestal_mv=%f", trim_pedestal_mv));
        void'($value$plusargs("drift_mv_per_us=%f", drift_mv_per_us));
        void'($value$plusargs("first_extra_mv=%f", first_extra_mv));
        void'($value$plusargs("first_level=%f", first_level));
        void'($value$plusargs("ready_delay_ns=%f", ready_delay_ns));
        // Icarus reads a plusarg into a plain variable only
        for (int plate = 0; plate < PLATES; plate++) begin
            int  count;
            real value;
            if (plate == TERMINATION) name = "bt";
            else                      name = $sformatf("b%0d", plate);
            if ($value$plusargs({"units_", name, "=%d"}, count)) units[plate] = count;
            if ($value$plusargs({"wiring_", name, "=%f"}, value)) wiring_ff[plate] = value;
        end
        void'($value$plusargs("held_points=%d", held_points));
        if (held_points > POINTS) $fatal(1, "hurrywake_model: more than %0d held points", POINTS);
        for (int point = 0; point < held_points; point++) begin
            real value;
            if (!$value$plusargs($sformatf("held_level%0d=%%f", point), value))
                $fatal(1, "hurrywake_model: no held_level%0d", point);
            held_level[point] = value;
            if (!$value$plusargs($sformatf("held_pedestal%0d_mv=%%f", point), value))
                $fatal(1, "hurrywake_model: no held_pedestal%0d_mv", point);
            held_pedestal_mv[point] = value;
            if (point > 0 && held_level[point] <= held_level[point - 1])
                $fatal(1, "hurrywake_model: held levels not rising at %0d", point);
        end
        void'($value$plusargs("lag_shift=%f", lag_shift));
        void'($value$plusargs("lag_points=%d", lag_points));
        if (lag_points > LAG_POINTS) $fatal(1, "hurrywake_model: more than %0d lag points", LAG_POINTS);
        for (int point = 0; point < lag_points; point++) begin
            real value;
            if (!$value$plusargs($sformatf("lag_level%0d=%%f", point), value))
                $fatal(1, "hurrywake_model: no lag_level%0d", point);
            lag_level[point] = value;
            if (!$value$plusargs($sformatf("lag%0d_ns=%%f", point), value))
                $fatal(1, "hurrywake_model: no lag%0d_ns", point);
            lag_ns[point] = value;
            if (point > 0 && lag_level[point] <= lag_level[point - 1])
                $fatal(1, "hurrywake_model: lag levels not rising at %0d", point);
        end
        void'($value$plusargs("sine_points=%d", sine_points));
        if (sine_points > POINTS) $fatal(1, "hurrywake_model: more than %0d sine points", POINTS);
        for (int point = 0; point < sine_points; point++) begin
            real value;
            if (!$value$plusargs($sformatf("sine_level%0d=%%f", point), value))
                $fatal(1, "hurrywake_model: no sine_level%0d", point);
            sine_level[point] = value;
            if (!$value$plusargs($sformatf("offset%0d_ns=%%f", point), value))
                $fatal(1, "hurrywake_model: no offset%0d_ns", point);
            offset_ns[point] = value;
            if (!$value$plusargs($sformatf("even%0d_ns2_per_mv=%%f", point), value))
                $fatal(1, "hurrywake_model: no even%0d_ns2_per_mv", point);
            even_ns2_per_mv[point] = value;
            if (point > 0 && sine_level[point] <= sine_level[point - 1])
                $fatal(1, "hurrywake_model: sine levels not rising at %0d", point);
        end
        draw_array(1'b0);
    end

    // BIAS
    logic bias_ready;

    initial begin
        bias_ready = 1'b0;
        forever begin
            wait (!pd);
            fork : starting
                #(ready_delay_ns) bias_ready = 1'b1;
                @(posedge pd);
            join_any
            disable starting;
            wait (pd);
            bias_ready = 1'b0;
        end
    end

    // CONTROL LOGIC
    logic       comp;
    logic       track, topsw_open, dac_off, comp_en;
    logic [9:0] dac;

    sar_ctrl control (
        .clk        (clk),
        .pd         (pd),
        .bias_ready (bias_ready),
        .comp       (comp),
        .track      (track),
        .topsw_open (topsw_open),
        .dac_off    (dac_off),
        .dac        (dac),
        .comp_en    (comp_en),
        .trim       (trim),
        .data       (data),
        .valid      (valid),
        .ready      (ready)
    );

    // INPUT SLOPE AND CURVATURE
    // An input that has not moved for 10 ns counts as DC, so a step long before the sampling
    // instant is not taken for a slope.
    real      vin_last, vin_before, vin_earlier;
    realtime  time_last, time_before, time_earlier;

    initial begin
        vin_last = 0.0;
        vin_before = 0.0;
        vin_earlier = 0.0;
        time_last = -1.0e9;
        time_before = -2.0e9;
        time_earlier = -3.0e9;
    end

    always @(vin) begin
        vin_earlier  = vin_before;
        time_earlier = time_before;
        vin_before   = vin_last;
        time_before  = time_last;
        vin_last     = vin;
        time_last    = $realtime;
    end

    function automatic bit input_held();
        return $realtime - time_last > 10.0 || time_last - time_before > 10.0;
    endfunction

    function automatic real slope_v_per_ns();
        if (input_held()) return 0.0;
        return (vin_last - vin_before) / (time_last - time_before);
    endfunction

    function automatic real curvature_v_per_ns2();
        if (input_held() || time_before - time_earlier > 10.0) return 0.0;
        return 2.0 * ((vin_last - vin_before) / (time_last - time_before)
                      - (vin_before - vin_earlier) / (time_before - time_earlier)) / (time_last - time_earlier);
    endfunction

    // SAMPLER
    // The held charge is written as the input it stands for. The top-plate switch opens the
    // plate either over tracking TGs (a sample) or over bottom plates held at ground (the trim
    // search), and tracking is read before the clock edge that opens it.
    // The sampled error is the pedestal of an input held at DC, less the lag times the slope,
    // plus a term even in the slope and the lag squared times the input's curvature. The lag is
    // the small-signal lag of the lag deck at the level that the input had lag_shift lags
    // earlier, plus an offset from the sine's pairs of opposite slope. At ss that lag peaks
    // 1.4 ns high within 0.1 V of 0.6 V, where both devices of each TG are near threshold, and a
    // moving input meets the peak early or late by its slope (model bench's lag and sampler
    // decks at ss, extracted array). The curvature's term, 0.86 mV at either end of the
    // full-scale 490 kHz tone there, holds the tone's peaks off the end codes as the
    // transistors do.
    real sample;
    realtime opened;                    // when the top plate last opened
    logic tracking_before_edge;
    logic first_after_wake;

    always @(posedge clk) tracking_before_edge = track;

    // linear between the held levels, its end values beyond them
    function automatic real held_value(input real level);
        int last, point;
        last = held_points - 1;
        if (held_points == 0) return 0.0;
        if (level <= held_level[0]) return held_pedestal_mv[0];
        if (level >= held_level[last]) return held_pedestal_mv[last];
        point = 0;
        while (level > held_level[point + 1]) point++;
        return held_pedestal_mv[point] + (level - held_level[point]) / (held_level[point + 1] - held_level[point])
               * (held_pedestal_mv[point + 1] - held_pedestal_mv[point]);
    endfunction

    // linear between the lag levels, its end values beyond them
    function automatic real small_lag(input real level);
        int last, point;
        last = lag_points - 1;
        if (lag_points == 0) return 0.0;
        if (level <= lag_level[0]) return lag_ns[0];
        if (level >= lag_level[last]) return lag_ns[last];
        point = 0;
        while (level > lag_level[point + 1]) point++;
        return lag_ns[point] + (level - lag_level[point]) / (lag_level[point + 1] - lag_level[point])
               * (lag_ns[point + 1] - lag_ns[point]);
    endfunction

    // offset, or the even term, linear between the sine levels and its end values beyond them
    function automatic real sine_value(input real level, input bit even);
        int last, point;
        real fraction;
        last = sine_points - 1;
        if (sine_points == 0) return 0.0;
        if (level <= sine_level[0]) return even ? even_ns2_per_mv[0] : offset_ns[0];
        if (level >= sine_level[last]) return even ? even_ns2_per_mv[last] : offset_ns[last];
        point = 0;
        while (level > sine_level[point + 1]) point++;
        fraction = (level - sine_level[point]) / (sine_level[point + 1] - sine_level[point]);
        if (even) return even_ns2_per_mv[point] + fraction * (even_ns2_per_mv[point + 1] - even_ns2_per_mv[point]);
        return offset_ns[point] + fraction * (offset_ns[point + 1] - offset_ns[point]);
    endfunction

    always @(posedge topsw_open) begin
        opened = $realtime;
        if (tracking_before_edge) begin
            real level, slope_mv_per_ns, lag, error_mv;
            level = vin;
            slope_mv_per_ns = slope_v_per_ns() * 1000.0;
            lag = small_lag(level - lag_shift * small_lag(level) * slope_mv_per_ns / 1000.0)
                + sine_value(level, 1'b0);
            error_mv = held_value(level) - lag * slope_mv_per_ns
                     + sine_value(level, 1'b1) * slope_mv_per_ns * slope_mv_per_ns
                     + lag * lag * curvature_v_per_ns2() * 1000.0;
            if (first_after_wake) error_mv += first_extra_mv * level / first_level;
            first_after_wake = 1'b0;
            sample = level + error_mv / 1000.0;
        end else begin
            first_after_wake = 1'b1;
            sample = -trim_pedestal_mv / 1000.0 * total_ff / sum_ff;
        end
    end

    // TOP PLATE
    // charge conservation over the bottom plates, the termination unit at ground, and the
    // drift since the plate opened
    function automatic real top_mv();
        real dac_ff;
        if (!topsw_open) return 0.0;
        dac_ff = 0.0;
        for (int plate = 0; plate < 10; plate++) if (dac[plate]) dac_ff += plate_ff[plate];
        return 1000.0 * (vref * dac_ff - sample * sum_ff) / total_ff
               + drift_mv_per_us * ($realtime - opened) / 1000.0;
    endfunction

    // COMPARATOR
    // evaluates while clk is low; comp = 1 when the top plate is above vcm plus the threshold
    // The comparator's kick stays on the floating top plate through the evaluation, where the
    // comparator bench's input is driven, so kick_mv moves the threshold that the bench found.
    real threshold_now_mv;

    always @(negedge clk or negedge comp_en) begin
        if (!comp_en) begin
            comp <= 1'b0;
        end else begin
            threshold_now_mv = threshold_mv + kick_mv - (ready ? 0.0 : half_step_mv)
                             + (real'(trim) - 32.0) * (trim >= 32 ? trim_step_up_mv : trim_step_mv);
            comp <= top_mv() + noise_mv * noise_draw() > threshold_now_mv;
        end
    end

endmodule
