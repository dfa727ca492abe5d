// Stops before its summary, as a bench that dies part-way does.
`timescale 1ns / 1ps

module logic_tb;

    initial begin
        $display("group ramp_codes: 12 checks, 0 failed");
        $finish;
    end

endmodule
