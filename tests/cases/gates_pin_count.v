// ----------------------------------------------------------------------------
// gates_pin_count.v   Netlist with a pin left out of an instance
// ----------------------------------------------------------------------------

module small(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  sg13g2_nand2_1 _0_ (
    .A(a),
    .Y(y)
  );
endmodule
