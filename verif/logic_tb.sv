// Self-checking testbench of the control logic around the real-number model.
`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD_NS = 62.5;
    localparam int  CODES = 1024;
    localparam int  TRIM_CODES = 64;
    localparam int  MID_TRIM = 32;
    localparam int  RAMP_STEPS = 4117;          // -2.875 LSB to 1026.125 LSB in quarter-LSB steps
    localparam int  SEARCH_CYCLES = 7;          // switch open to ready, after the idle cycle
    localparam int  FIRST_VALID = 15;           // falling edges with ready high, the first valid's included
    localparam int  VALID_PERIOD = 16;
    localparam int  SHOWN_FAILURES = 8;         // messages printed for each group

    // WAIT LIMITS IN CLOCK CYCLES
    localparam int  CYCLE_LIMIT = 120000;
    localparam int  WAKE_LIMIT = 60;
    localparam int  SEARCH_LIMIT = 20;
    localparam int  CONVERSION_LIMIT = 20;

    // CHECK GROUPS
    localparam int  RAMP_CODES = 0;
    localparam int  TRIM_SEARCH = 1;
    localparam int  PD_RESET = 2;
    localparam int  BIAS_RESET = 3;
    localparam int  VALID_PULSE = 4;
    localparam int  TOP_PLATE_SWITCH = 5;
    localparam int  CYCLE_BUDGET = 6;
    localparam int  GROUPS = 7;

    logic       clk = 1'b0;
    logic       pd;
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

    // BOOKKEEPING
    int checks [GROUPS];
    int failures [GROUPS];

    function automatic string group_name(input int group);
        case (group)
            RAMP_CODES:       return "ramp_codes";
            TRIM_SEARCH:      return "trim_search";
            PD_RESET:         return "pd_reset";
            BIAS_RESET:       return "bias_reset";
            VALID_PULSE:      return "valid_pulse";
            TOP_PLATE_SWITCH: return "top_plate_switch";
            CYCLE_BUDGET:     return "cycle_budget";
            default:          return "unknown";
        endcase
    endfunction

    function automatic bit check(input int group, input bit pass);
        checks[group]++;
        if (!pass) failures[group]++;
        return pass;
    endfunction

    task automatic report(input int group, input string message);
        if (failures[group] <= SHOWN_FAILURES)
            $display("FAIL %s at %0.3f ns: %s", group_name(group), $realtime, message);
    endtask

    task automatic summary();
        int total;
        total = 0;
        for (int group = 0; group < GROUPS; group++) begin
            $display("group %s: %0d checks, %0d failed", group_name(group), checks[group], failures[group]);
            total += failures[group];
        end
        $display("failed checks: %0d", total);
    endtask

    int cycles = 0;

    always @(posedge clk) begin
        cycles++;
        if (cycles >= CYCLE_LIMIT) begin
            void'(check(CYCLE_BUDGET, 1'b0));
            report(CYCLE_BUDGET, $sformatf("still running after %0d cycles", CYCLE_LIMIT));
            summary();
            $finish;
        end
    end

    // SAMPLING INSTANTS
    real     sampled_v = 0.0;
    bit      sample_pending = 1'b0;
    realtime track_fall = 0.0, track_rise = 0.0;
    realtime topsw_opened = 0.0, topsw_closed = 0.0;
    realtime data_change = 0.0, valid_rise = 0.0;

    always @(negedge model.track) begin
        sampled_v = vin;
        sample_pending = 1'b1;
        track_fall = $realtime;
    end

    always @(posedge model.track) track_rise = $realtime;
    always @(posedge model.topsw_open) topsw_opened = $realtime;
    always @(negedge model.topsw_open) topsw_closed = $realtime;
    always @(data) data_change = $realtime;
    always @(posedge valid) valid_rise = $realtime;

    function automatic int ideal_code(input real level);
        real scaled;
        scaled = $floor(level * CODES / model.vref);
        if (scaled < 0.0) return 0;
        if (scaled > CODES - 1.0) return CODES - 1;
        return int'(scaled);
    endfunction

    // CONVERSION MONITOR
    // Outputs are read at the falling clock edge, half a cycle away from every register update.
    // The phase counts from the first falling edge after ready: 0 to 3 track, 4 to 13 decide,
    // 14 holds valid and 15 is the array reset.
    bit         codes_on = 1'b0;
    int         code_group = RAMP_CODES;
    bit         seen_codes [CODES];
    bit         was_ready = 1'b0;
    bit         first_valid = 1'b1;
    int         phase = 0;
    int         since_valid = 0;
    int         valid_width = 0;
    logic [9:0] valid_data;

    always @(negedge clk) begin
        if (ready === 1'b1) begin
            int    expected_gap;
            string last_event;

            if (!was_ready) begin
                phase = 0;
                since_valid = 0;
                valid_width = 0;
                first_valid = 1'b1;
            end else begin
                phase = (phase + 1) % 16;
            end
            since_valid++;
            expected_gap = first_valid ? FIRST_VALID : VALID_PERIOD;
            if (first_valid) last_event = "ready";
            else             last_event = "the last one";

            // valid and its code
            if (valid === 1'b1) begin
                valid_width++;
                if (valid_width == 1) begin
                    if (!check(VALID_PULSE, since_valid == expected_gap))
                        report(VALID_PULSE, $sformatf("valid %0d cycles after %s, expected %0d", since_valid,
                                                      last_event, expected_gap));
                    since_valid = 0;
                    first_valid = 1'b0;
                    valid_data = data;
                    if (codes_on) begin
                        int expected;
                        expected = ideal_code(sampled_v);
                        if (!check(code_group, sample_pending && data === 10'(expected))) begin
                            if (sample_pending)
                                report(code_group, $sformatf("code %0d for %.6f V, expected %0d", data, sampled_v,
                                                             expected));
                            else
                                report(code_group, $sformatf("code %0d with no sampling instant", data));
                        end
                        if (code_group == RAMP_CODES && !$isunknown(data)) seen_codes[data] = 1'b1;
                    end
                    sample_pending = 1'b0;
                end else if (valid_width == 2) begin
                    void'(check(VALID_PULSE, 1'b0));
                    report(VALID_PULSE, "valid high for a second cycle");
                end
            end else begin
                valid_width = 0;
                if (since_valid == expected_gap + 1) begin
                    void'(check(VALID_PULSE, 1'b0));
                    report(VALID_PULSE, $sformatf("no valid %0d cycles after %s", expected_gap, last_event));
                end
            end

            // top-plate switch against the TGs
            if (phase <= 3) begin
                if (!check(TOP_PLATE_SWITCH, model.track === 1'b1 && model.topsw_open === 1'b0))
                    report(TOP_PLATE_SWITCH, $sformatf("tracking cycle %0d with track %b and topsw_open %b", phase,
                                                       model.track, model.topsw_open));
            end else if (phase <= 13) begin
                if (!check(TOP_PLATE_SWITCH, model.track === 1'b0 && model.topsw_open === 1'b1))
                    report(TOP_PLATE_SWITCH, $sformatf("decision %0d with track %b and topsw_open %b", phase - 4,
                                                       model.track, model.topsw_open));
                if (phase == 4 && !check(TOP_PLATE_SWITCH, topsw_opened <= track_fall && topsw_opened > topsw_closed
                                                           && track_fall > track_rise))
                    report(TOP_PLATE_SWITCH, $sformatf("sampling with topsw_open rising at %0.3f ns and track falling at %0.3f ns",
                                                       topsw_opened, track_fall));
            end else if (phase == 15) begin
                if (!check(TOP_PLATE_SWITCH, model.track === 1'b0 && model.topsw_open === 1'b0 && model.dac === 10'd0))
                    report(TOP_PLATE_SWITCH, $sformatf("array reset with track %b, topsw_open %b and dac %0d",
                                                       model.track, model.topsw_open, model.dac));
            end
        end else begin
            valid_width = 0;
            if (!check(VALID_PULSE, valid === 1'b0)) report(VALID_PULSE, "valid while ready is low");
        end
        was_ready = ready === 1'b1;
    end

    // data must hold until the edge that ends valid, so it is read before that edge's updates
    always @(posedge clk) begin
        if (valid === 1'b1 && valid_width > 0) begin
            if (!check(VALID_PULSE, data === valid_data && data_change <= valid_rise))
                report(VALID_PULSE, $sformatf("data moved from %0d to %0d while valid", valid_data, data));
        end
    end

    // RESET VALUES
    // Every output is 0 in reset, the level of the logic's clamped rail in power-down.
    task automatic expect_reset_values(input int group, input string when);
        if (!check(group, ready === 1'b0 && valid === 1'b0 && data === 10'd0 && trim === 6'd0
                          && model.track === 1'b0 && model.dac_off === 1'b0 && model.dac === 10'd0
                          && model.comp_en === 1'b0))
            report(group, $sformatf("%s: ready %b, valid %b, data %0d, trim %0d, track %b, dac_off %b, dac %0d, comp_en %b",
                                    when, ready, valid, data, trim, model.track, model.dac_off, model.dac,
                                    model.comp_en));
        if (!check(TOP_PLATE_SWITCH, model.topsw_open === 1'b0))
            report(TOP_PLATE_SWITCH, $sformatf("%s: topsw_open %b after reset", when, model.topsw_open));
    endtask

    // WAITS
    task automatic await_valid(input int group, output bit seen);
        seen = 1'b0;
        for (int cycle = 0; cycle < CONVERSION_LIMIT; cycle++) begin
            @(negedge clk);
            if (valid === 1'b1) begin
                seen = 1'b1;
                return;
            end
        end
        void'(check(group, 1'b0));
        report(group, $sformatf("no valid within %0d cycles", CONVERSION_LIMIT));
    endtask

    // The outputs must hold their reset values until the switch opens for the trim search.
    task automatic await_search_start(input int group, input string when, output bit started);
        started = 1'b0;
        for (int cycle = 0; cycle < WAKE_LIMIT; cycle++) begin
            @(negedge clk);
            if (model.topsw_open === 1'b1 && ready === 1'b0) begin
                started = 1'b1;
                return;
            end
            expect_reset_values(group, when);
        end
        void'(check(group, 1'b0));
        report(group, $sformatf("%s: no trim search within %0d cycles", when, WAKE_LIMIT));
    endtask

    task automatic await_search(input int group, input string when, output logic [5:0] code, output bit done);
        bit started;
        int searched;

        code = 'x;
        done = 1'b0;
        await_search_start(group, when, started);
        if (!started) return;

        if (!check(group, trim === 6'(MID_TRIM)))
            report(group, $sformatf("%s: trim search starts from code %0d", when, trim));
        searched = 0;
        while (ready !== 1'b1 && searched < SEARCH_LIMIT) begin
            searched++;
            if (!check(TOP_PLATE_SWITCH, model.topsw_open === 1'b1 && model.track === 1'b0))
                report(TOP_PLATE_SWITCH, $sformatf("%s: trim search with topsw_open %b and track %b", when,
                                                   model.topsw_open, model.track));
            @(negedge clk);
        end
        if (!check(group, ready === 1'b1 && searched == SEARCH_CYCLES))
            report(group, $sformatf("%s: trim search of %0d cycles, expected %0d", when, searched, SEARCH_CYCLES));
        code = trim;
        done = ready === 1'b1;
    endtask

    task automatic power_down(input int held);
        @(negedge clk);
        pd = 1'b1;
        repeat (held) @(negedge clk);
        sample_pending = 1'b0;
    endtask

    task automatic wake(input int group, input string when, output logic [5:0] code, output bit done);
        @(negedge clk);
        pd = 1'b0;
        await_search(group, when, code, done);
    endtask

    // TRIM SEARCH
    // the same six steps on the comparator's threshold equation, half-step cap in
    function automatic logic [5:0] searched_code(input real pedestal_mv, input real threshold_mv);
        logic [5:0] code;
        real        threshold;
        code = 6'(MID_TRIM);
        for (int position = 5; position >= 0; position--) begin
            code[position] = 1'b1;
            threshold = threshold_mv + (real'(code) - MID_TRIM) * model.trim_step_mv - model.half_step_mv;
            if (!(pedestal_mv > threshold)) code[position] = 1'b0;
        end
        return code;
    endfunction

    bit reached_trim [TRIM_CODES];

    task automatic trim_case(input real pedestal_mv, input real threshold_mv);
        logic [5:0] code, expected;
        bit         done;
        real        offset, residual, step, half;

        power_down(2);
        model.trim_pedestal_mv = pedestal_mv;
        model.threshold_mv = threshold_mv;
        wake(TRIM_SEARCH, $sformatf("pedestal %.2f mV, threshold %.2f mV", pedestal_mv, threshold_mv), code, done);
        if (!done) return;

        expected = searched_code(pedestal_mv, threshold_mv);
        if (!check(TRIM_SEARCH, code === expected))
            report(TRIM_SEARCH, $sformatf("pedestal %.2f mV, threshold %.2f mV: trim %0d, expected %0d",
                                          pedestal_mv, threshold_mv, code, expected));

        // range of the trim: the last code within half a step at each end
        step = model.trim_step_mv;
        half = model.half_step_mv;
        offset = pedestal_mv - threshold_mv;
        residual = offset - (real'(code) - MID_TRIM) * step;
        if (offset < -MID_TRIM * step - half) begin
            if (!check(TRIM_SEARCH, code === 6'd0))
                report(TRIM_SEARCH, $sformatf("offset %.2f mV below the range: trim %0d, expected 0", offset, code));
        end else if (offset > (TRIM_CODES - 1 - MID_TRIM) * step + half) begin
            if (!check(TRIM_SEARCH, code === 6'd63))
                report(TRIM_SEARCH, $sformatf("offset %.2f mV above the range: trim %0d, expected 63", offset, code));
        end else begin
            if (!check(TRIM_SEARCH, !$isunknown(code) && residual <= half && residual >= -half))
                report(TRIM_SEARCH, $sformatf("offset %.2f mV: trim %0d leaves %.3f mV", offset, code, residual));
        end
        if (!$isunknown(code)) reached_trim[code] = 1'b1;
    endtask

    // DC INPUTS
    // half an LSB above each code edge
    function automatic real dc_level(input int index);
        int code;
        case (index)
            0:       code = 3;
            1:       code = 250;
            2:       code = 511;
            3:       code = 512;
            4:       code = 768;
            default: code = 1020;
        endcase
        return model.vref * (code + 0.5) / CODES;
    endfunction

    task automatic convert_levels(input int group);
        bit seen;
        for (int index = 0; index < 6; index++) begin
            vin = dc_level(index);
            await_valid(group, seen);
            if (!seen) return;
        end
        await_valid(group, seen);
    endtask

    // an eighth of an LSB away from every code edge
    function automatic real ramp_level(input int step);
        return model.vref * (step - 11.5) / (4.0 * CODES);
    endfunction

    // SEQUENCE
    initial begin
        logic [5:0] code;
        bit         done, seen;
        int         boundaries [5];

        // An initialised pd would be high before the flip-flops wait on their reset edge, so it
        // rises after time zero.
        #1.0 pd = 1'b1;
        repeat (4) @(negedge clk);

        // SLOW RAMP
        // one quarter-LSB step a conversion, applied in the cycle of valid
        vin = ramp_level(0);
        codes_on = 1'b1;
        code_group = RAMP_CODES;
        wake(RAMP_CODES, "ramp", code, done);
        if (!check(RAMP_CODES, done && code === 6'(MID_TRIM)))
            report(RAMP_CODES, $sformatf("trim %0d before the ramp", code));
        if (done) begin
            for (int step = 1; step < RAMP_STEPS; step++) begin
                await_valid(RAMP_CODES, seen);
                if (!seen) break;
                vin = ramp_level(step);
            end
            await_valid(RAMP_CODES, seen);
        end
        codes_on = 1'b0;
        for (int value = 0; value < CODES; value++)
            if (!check(RAMP_CODES, seen_codes[value])) report(RAMP_CODES, $sformatf("code %0d never seen", value));

        // TRIM OVER ITS RANGE
        // Pedestals from -40 mV to 40 mV in 0.4 mV steps stay clear of every code edge, and the
        // pairs around the edges at both ends and at the centre fall 0.05 mV either side.
        for (int index = 0; index <= 200; index++) trim_case((4.0 * index - 400.0) / 10.0, 0.0);
        boundaries = '{0, 1, 32, 63, 64};
        foreach (boundaries[index]) begin
            trim_case(boundaries[index] - MID_TRIM - 0.5 - 0.05, 0.0);
            trim_case(boundaries[index] - MID_TRIM - 0.5 + 0.05, 0.0);
        end
        for (int index = 0; index <= 20; index++) trim_case(0.0, 4.0 * index - 40.0);
        for (int value = 0; value < TRIM_CODES; value++)
            if (!check(TRIM_SEARCH, reached_trim[value]))
                report(TRIM_SEARCH, $sformatf("trim %0d never reached", value));
        model.trim_pedestal_mv = 0.0;
        model.threshold_mv = 0.0;

        // PD IN A CONVERSION
        // asserted while clk is low, in the sixth decision
        power_down(2);
        code_group = PD_RESET;
        codes_on = 1'b1;
        vin = dc_level(0);
        wake(PD_RESET, "first wake", code, done);
        if (done) convert_levels(PD_RESET);
        await_valid(PD_RESET, seen);
        repeat (11) @(negedge clk);
        #10.0 pd = 1'b1;
        #0.001 expect_reset_values(PD_RESET, "pd in a conversion");
        repeat (6) begin
            @(negedge clk);
            expect_reset_values(PD_RESET, "pd held");
        end
        sample_pending = 1'b0;
        wake(PD_RESET, "wake after a conversion", code, done);
        if (!check(PD_RESET, done && code === 6'(MID_TRIM)))
            report(PD_RESET, $sformatf("trim %0d after the wake", code));
        if (done) convert_levels(PD_RESET);

        // PD IN THE TRIM SEARCH
        // Asserted while clk is high, so the clock gate must hold the pulse in flight. The
        // interrupted search runs on a 12.3 mV pedestal and the next one on none, so a code left
        // over from the first would show.
        power_down(2);
        model.trim_pedestal_mv = 12.3;
        @(negedge clk);
        pd = 1'b0;
        await_search_start(PD_RESET, "wake for the interrupted search", seen);
        repeat (3) @(negedge clk);
        if (!check(PD_RESET, ready === 1'b0 && model.topsw_open === 1'b1 && trim !== 6'(MID_TRIM)))
            report(PD_RESET, $sformatf("no search under way before pd: ready %b, topsw_open %b, trim %0d",
                                       ready, model.topsw_open, trim));
        @(posedge clk);
        #10.0 pd = 1'b1;
        #0.001 expect_reset_values(PD_RESET, "pd in the trim search");
        repeat (6) begin
            @(negedge clk);
            expect_reset_values(PD_RESET, "pd held");
        end
        model.trim_pedestal_mv = 0.0;
        sample_pending = 1'b0;
        wake(PD_RESET, "wake after the trim search", code, done);
        if (!check(PD_RESET, done && code === 6'(MID_TRIM)))
            report(PD_RESET, $sformatf("trim %0d after the wake", code));
        if (done) convert_levels(PD_RESET);

        // BIAS LOST WHILE CONVERTING
        // in the fourth decision, with pd low and the clock running
        code_group = BIAS_RESET;
        convert_levels(BIAS_RESET);
        await_valid(BIAS_RESET, seen);
        repeat (9) @(negedge clk);
        #10.0 force model.bias_ready = 1'b0;
        #0.001 expect_reset_values(BIAS_RESET, "bias_ready low in a conversion");
        repeat (8) begin
            @(negedge clk);
            expect_reset_values(BIAS_RESET, "bias_ready held low");
        end
        // A released variable keeps its forced value until it is next assigned, and the model's
        // bias process assigns it only on a pd edge, so the bench raises it again.
        release model.bias_ready;
        model.bias_ready = 1'b1;
        sample_pending = 1'b0;
        await_search(BIAS_RESET, "bias_ready back", code, done);
        if (!check(BIAS_RESET, done && code === 6'(MID_TRIM)))
            report(BIAS_RESET, $sformatf("trim %0d after bias_ready returns", code));
        if (done) convert_levels(BIAS_RESET);
        codes_on = 1'b0;

        void'(check(CYCLE_BUDGET, 1'b1));
        summary();
        $finish;
    end

endmodule
