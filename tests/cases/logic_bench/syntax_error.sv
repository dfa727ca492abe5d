// Does not compile.
`timescale 1ns / 1ps

module logic_tb;

    initial begin
        $display("failed checks: 0")
    end

endmodule
