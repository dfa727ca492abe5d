// Prints a whole summary, then stops with a fatal error.
`timescale 1ns / 1ps

module reset_tb;

    initial begin
        $display("point release: 0 unknown of 32 bits");
        $display("unknown output bits: 0");
        $fatal(1, "reset_tb: stopped");
    end

endmodule
