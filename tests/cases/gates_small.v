// ----------------------------------------------------------------------------
// gates_small.v   Three-cell netlist with a known SPICE answer
// ----------------------------------------------------------------------------

module small(a, b, clk, rst_n, q);
  input a;
  wire a;
  input b;
  wire b;
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  output q;
  wire q;
  wire _0_;
  wire _1_;
  sg13g2_nand2_1 _2_ (
    .B(b),
    .A(a),
    .Y(_0_)
  );
  sg13g2_nor2b_1 _3_ (
    .A(_0_),
    .B_N(clk),
    .Y(_1_)
  );
  sg13g2_dfrbpq_1 _4_ (
    .RESET_B(rst_n),
    .D(_0_),
    .CLK(_1_),
    .Q(q)
  );
endmodule
