import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import logic_netlist  # noqa: E402
from logic_netlist import NetlistError  # noqa: E402

PINS = logic_netlist.kit_pins(""".subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D
+ RESET_B VDD VSS
.ends
""")

VERILOG = """module top (a, clk, y, q);
  (* hdlname = "a" *)
  input a;
  input clk;
  output y;
  output [1:0] q;
  wire \\u.n ;
  sg13g2_inv_1 _1_ (.A(a),
    .Y(\\u.n ));
  sg13g2_dfrbpq_1 \\q[1]$_DFF_ (.CLK(clk), .D(\\u.n ), .RESET_B(a), .Q(q[1]));
  sg13g2_inv_1 _2_ (.A(q[1]), .Y(q[0]));
  assign y = \\u.n ;
endmodule
"""

PORTS = ["a", "clk", "y", "q[1:0]"]


class Convert(unittest.TestCase):
    def test_known(self):
        text, count = logic_netlist.convert(VERILOG, PINS, top="top", ports=PORTS)
        self.assertEqual(count, 3)
        lines = text.split("\n")
        self.assertEqual(lines[1], ".subckt top_cells a clk y q_1 q_0 VDD VSS")
        self.assertIn("X_1_ y a VDD VSS sg13g2_inv_1", lines)
        self.assertIn("Xq_1___DFF_ q_1 clk y a VDD VSS sg13g2_dfrbpq_1", lines)
        self.assertIn("X_2_ q_0 q_1 VDD VSS sg13g2_inv_1", lines)

    def test_unknown_cell_or_pin(self):
        with self.assertRaises(NetlistError):
            logic_netlist.convert(VERILOG.replace("sg13g2_inv_1 _2_", "sg13g2_inv_9 _2_"), PINS, "top", PORTS)
        with self.assertRaises(NetlistError):
            logic_netlist.convert(VERILOG.replace(".A(q[1])", ".B(q[1])"), PINS, "top", PORTS)

    def test_ports_and_constants(self):
        with self.assertRaises(NetlistError):
            logic_netlist.convert(VERILOG, PINS, "top", ["a", "clk", "y", "q[2:0]"])
        with self.assertRaises(NetlistError):
            logic_netlist.convert(VERILOG.replace(".RESET_B(a)", ".RESET_B(1'b1)"), PINS, "top", PORTS)
        with self.assertRaises(NetlistError):
            logic_netlist.convert(VERILOG.replace("assign y = \\u.n ;", "assign y = q[0];"), PINS, "top", PORTS)
        with self.assertRaises(NetlistError):
            logic_netlist.convert("", PINS, "top", PORTS)


if __name__ == "__main__":
    unittest.main()
