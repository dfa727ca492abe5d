module sar_ctrl (clk, pd, bias_ready, comp, ready);
 input clk;
 input pd;
 input bias_ready;
 input comp;
 output ready;

 wire _001_;

 sg13g2_buf_1 input1 (.A(comp), .X(_001_));
 sg13g2_antennanp ANTENNA_1 (.A(_001_));
 sg13g2_dfrbp_1 _002_ (.CLK(clk), .D(_001_), .RESET_B(pd), .Q(ready), .Q_N());
endmodule
