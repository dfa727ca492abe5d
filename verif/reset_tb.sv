// Reset test of the control logic: no output may stay unknown once reset is asserted.
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD_NS = 62.5;
    localparam int  RUN_CYCLES = 48;            // synchroniser, trim search and two conversions
    localparam int  COMP_SEED = 11;

    // Driven alone, so that every input can be held unknown, which the model's own
    // comparator and bias process would not allow.
    logic       clk, pd, bias_ready, comp;
    logic       track, topsw_open, dac_off, comp_en, valid, ready;
    logic [9:0] dac, data;
    logic [5:0] trim;

    sar_ctrl dut (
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

    int points = 0;
    int unknown_bits = 0;
    int raised_bits = 0;
    int seed = COMP_SEED;

    // Points taken in reset also count every bit that is not 0, the level of the clamped rail.
    task automatic check_outputs(input string point, input bit in_reset = 1'b0);
        logic [31:0] outputs;
        int          unknown, raised;
        outputs = {track, topsw_open, dac_off, dac, comp_en, trim, data, valid, ready};
        unknown = 0;
        raised = 0;
        for (int position = 0; position < $bits(outputs); position++) begin
            if (outputs[position] !== 1'b0 && outputs[position] !== 1'b1) unknown++;
            if (outputs[position] !== 1'b0) raised++;
        end
        points++;
        unknown_bits += unknown;
        $display("point %s: %0d unknown of %0d bits", point, unknown, $bits(outputs));
        if (in_reset) begin
            raised_bits += raised;
            $display("reset point %s: %0d not 0 of %0d bits", point, raised, $bits(outputs));
        end
        if (unknown != 0 || (in_reset && raised != 0))
            $display("  track %b topsw_open %b dac_off %b dac %b comp_en %b trim %b data %b valid %b ready %b",
                     track, topsw_open, dac_off, dac, comp_en, trim, data, valid, ready);
    endtask

    // one clock cycle, ending with clk low
    task automatic tick();
        #(PERIOD_NS / 2.0) clk = 1'b1;
        #(PERIOD_NS / 2.0) clk = 1'b0;
    endtask

    initial begin
        // INPUTS UNKNOWN
        clk = 1'bx;
        pd = 1'bx;
        bias_ready = 1'bx;
        comp = 1'bx;
        #100.0;

        // PD WITH THE OTHER INPUTS UNKNOWN
        pd = 1'b1;
        #1.0 check_outputs("pd_inputs_unknown", 1'b1);
        #100.0 check_outputs("pd_held_inputs_unknown", 1'b1);
        clk = 1'b0;
        repeat (4) tick();
        check_outputs("pd_clock_running", 1'b1);
        bias_ready = 1'b0;
        comp = 1'b0;
        repeat (2) tick();
        check_outputs("pd_inputs_known", 1'b1);

        // BIAS_READY LOW WITH PD LOW
        // as in a supply ramp, with comp still unknown
        comp = 1'bx;
        pd = 1'b0;
        repeat (4) tick();
        check_outputs("bias_low_clock_running", 1'b1);
        clk = 1'bx;
        #100.0 check_outputs("bias_low_clock_unknown", 1'b1);
        clk = 1'b0;
        #(PERIOD_NS / 2.0);

        // RELEASE
        comp = 1'b0;
        bias_ready = 1'b1;
        for (int cycle = 1; cycle <= RUN_CYCLES; cycle++) begin
            tick();
            comp = $random(seed) & 1;
            check_outputs($sformatf("release_cycle_%0d", cycle));
        end

        // PD AGAIN WITH THE INPUTS UNKNOWN
        pd = 1'b1;
        #1.0 check_outputs("pd_again", 1'b1);
        clk = 1'bx;
        bias_ready = 1'bx;
        comp = 1'bx;
        #100.0 check_outputs("pd_again_inputs_unknown", 1'b1);

        $display("unknown output bits: %0d", unknown_bits);
        $display("output bits not 0 in reset: %0d", raised_bits);
        $finish;
    end

endmodule
