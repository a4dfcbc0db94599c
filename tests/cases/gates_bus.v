// ----------------------------------------------------------------------------
// gates_bus.v   Buses, escaped names, constants and assigns
// ----------------------------------------------------------------------------

module other(x);
  output x;
  wire x;
endmodule

module bus(clk, count, ready);
  input clk;
  wire clk;
  output [1:0] count;
  wire [1:0] count;
  output ready;
  wire ready;
  wire \sync[0] ;
  wire [1:0] state;
  wire _5_;
  sg13g2_dfrbpq_1 _6_ (
    .CLK(clk),
    .D(1'b1),
    .Q(\sync[0] ),
    .RESET_B(1'h1)
  );
  sg13g2_dfrbpq_1 _7_ (
    .CLK(clk),
    .D(\sync[0] ),
    .Q(state[1]),
    .RESET_B(_5_)
  );
  sg13g2_inv_1 _8_ (
    .A(state[1]),
    .Y(state[0])
  );
  sg13g2_inv_1 _9_ (
    .A(1'b0),
    .Y(_5_)
  );
  assign count = state;
  assign ready = _5_;
endmodule
