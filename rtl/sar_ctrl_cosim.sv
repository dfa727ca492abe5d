// Vector wrapper of sar_ctrl for ngspice's d_cosim.
`timescale 1ns / 1ps

module sar_ctrl_cosim (
    // d_cosim hangs with more than 32 output bits, so the vector is held at 32
    input  logic [3:0]  in_bits,    // {comp, bias_ready, pd, clk}
    output logic [31:0] out_bits    // {ready, valid, data, trim, comp_en, dac, dac_off, topsw_open, track}
);

    logic       track, topsw_open, dac_off, comp_en, valid, ready;
    logic [9:0] dac, data;
    logic [5:0] trim;

    sar_ctrl control (
        .clk        (in_bits[0]),
        .pd         (in_bits[1]),
        .bias_ready (in_bits[2]),
        .comp       (in_bits[3]),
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

    assign out_bits = {ready, valid, data, trim, comp_en, dac, dac_off, topsw_open, track};

endmodule
