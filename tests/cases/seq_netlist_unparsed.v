// Netlist with a line the generator cannot read

module seq_small(A, Y);
  input A;
  output Y;
  wire n0;
  assign n0 = A;
  sg13g2_inv_1 g1 (
    .A(n0),
    .Y(Y)
  );
endmodule
