// Gate-level activity of the routed logic converting continuously, for its power figure.
`timescale 1ns / 1ps

module power_tb;
    localparam real HALF_PERIOD_NS = 31.25;  // 16 MHz
    localparam int  CONVERSIONS    = 40;     // dumped, 1 us each
    localparam real DUMP_FROM_NS   = 4000.0; // after the wake-up and trim (2.25 us)
    localparam logic [5:0] TRIM_TARGET = 6'd41;

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic bias_ready = 1'b0;
    logic comp = 1'b0;
    wire  track, topsw_open, dac_off, comp_en, valid, ready;
    wire  [9:0] dac, data;
    wire  [5:0] trim;

    sar_ctrl dut (
        .clk(clk), .pd(pd), .bias_ready(bias_ready), .comp(comp),
        .track(track), .topsw_open(topsw_open), .dac_off(dac_off), .dac(dac), .comp_en(comp_en),
        .trim(trim), .data(data), .valid(valid), .ready(ready)
    );

    always #(HALF_PERIOD_NS) clk = ~clk;

    // the comparator decides while clk is low and clears when it rises
    logic [9:0] vin_code = 10'd700;
    always @(negedge clk) begin
        #5.0;
        if (comp_en) comp = ready ? (dac > vin_code) : (trim <= TRIM_TARGET);
    end
    always @(posedge clk) begin
        #0.5;
        comp = 1'b0;
    end

    // a new input code after each conversion, from a 10-bit LFSR
    int converted = 0;
    int wrong = 0;
    always @(posedge valid) begin
        #1.0;  // data and valid leave their registers together
        if (data !== vin_code) wrong++;
        converted++;
        vin_code = {vin_code[8:0], vin_code[9] ^ vin_code[6]};
    end

    initial begin
        #510.0 pd = 1'b0;          // away from clock edges
        #800.0 bias_ready = 1'b1;
        #(DUMP_FROM_NS - 1310.0);
        if (!ready || trim !== TRIM_TARGET) begin
            $display("power_tb: trim not done: ready %b trim %0d", ready, trim);
            $fatal(1);
        end
        converted = 0;
        wrong = 0;
        $dumpfile("power.vcd");
        $dumpvars(0, dut);
        #(CONVERSIONS * 16 * 2 * HALF_PERIOD_NS);
        $display("conversions = %0d", converted);
        $display("wrong_codes = %0d", wrong);
        if (converted != CONVERSIONS || wrong != 0) $fatal(1);
        $finish;
    end
endmodule
