// ----------------------------------------------------------------------------
// gates_garbled.v   Netlist with a broken instance line
// ----------------------------------------------------------------------------

module small(a, y);
  input a;
  wire a;
  output y;
  wire y;
  sg13g2_inv_1 _0_ (
    .A(a)
    .Y(y)
  );
endmodule
