// ----------------------------------------------------------------------------
// gates_bad_cell.v   Netlist with a cell missing from the library
// ----------------------------------------------------------------------------

module small(a, y);
  input a;
  wire a;
  output y;
  wire y;
  sg13g2_buf_16 _0_ (
    .A(a),
    .X(y)
  );
endmodule
