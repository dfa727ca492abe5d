// Seeded comparator pattern, pd sequence and reference copy of sar_ctrl for the rail bench.
`timescale 1ns / 1ps

module rail_pattern (
    input  logic [2:0]  in_bits,    // {bias_ready, pd, clk}
    output logic [20:0] out_bits    // {awake, done, comp, ready, valid, data, trim}
);

    localparam logic [15:0] SEED = 16'hACE1;
    localparam int CODES_TO_RUN = 2;       // valid pulses of the reference before the run ends
    localparam int PULSE_CONVERSION = 1;   // the conversion cut by the pd pulse
    localparam int PULSE_CYCLE = 6;
    localparam int PULSE_NS = 5;

    logic clk, pd, bias_ready;
    assign {bias_ready, pd, clk} = in_bits;

    // REFERENCE
    logic comp;
    logic track, topsw_open, dac_off, comp_en, valid, ready;
    logic [9:0] dac, data;
    logic [5:0] trim;

    sar_ctrl reference (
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

    // PATTERN
    // comp moves at the falling edge, half a cycle before the rising edge that takes the decision.
    // The first conversion gives 0111111111, so that the next sampling edge toggles every bit
    // of the result register.
    logic [15:0] lfsr = SEED;
    int conversions = 0;
    logic pulsed = 1'b0;
    logic awake = 1'b0;           // pd low; the deck inverts it, so pd is high at the operating point
    logic done = 1'b0;
    int falling_edges = 0;

    wire in_trim = reference.state == 2'd1 && reference.cycle >= 4'd2 && reference.cycle <= 4'd7;
    wire in_code = reference.state == 2'd2 && reference.cycle >= 4'd4 && reference.cycle <= 4'd13;

    initial comp = 1'b0;

    always @(negedge clk) begin
        falling_edges <= falling_edges + 1;

        // power-down release after the first clock cycle
        if (falling_edges == 1) awake <= 1'b1;

        if (in_code && conversions == 0) begin
            comp <= reference.cycle == 4'd4;
        end else if (in_trim || in_code) begin
            comp <= lfsr[0];
            lfsr <= {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
        end

        if (valid) begin
            conversions <= conversions + 1;
            if (conversions + 1 == CODES_TO_RUN) done <= 1'b1;
        end

        if (!pulsed && conversions == PULSE_CONVERSION && reference.state == 2'd2
            && reference.cycle == 4'(PULSE_CYCLE)) begin
            pulsed <= 1'b1;
            awake  <= 1'b0;
            awake  <= #(PULSE_NS) 1'b1;
        end
    end

    assign out_bits = {awake, done, comp, ready, valid, data, trim};

endmodule
