// A small gate netlist as yosys writes it: a 2-bit register behind a NAND,
// an open Q_N and a tie cell (test input of verilog_to_spice.py).
module small(clk, rst_n, a, q);
  wire _0_;
  wire [1:0] s;
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input a;
  wire a;
  output [1:0] q;
  wire [1:0] q;
  sg13g2_tiehi _1_ (
    .L_HI(s[1])
  );
  sg13g2_nand2_1 _2_ (
    .A(a),
    .B(s[1]),
    .Y(_0_)
  );
  sg13g2_dfrbpq_1 _3_ (
    .CLK(clk),
    .D(_0_),
    .Q(q[0]),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbp_1 \r_reg[1] (
    .CLK(clk),
    .D(q[0]),
    .Q(q[1]),
    .RESET_B(rst_n)
  );
endmodule
