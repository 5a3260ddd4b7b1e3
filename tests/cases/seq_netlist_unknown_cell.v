// Netlist with a cell the kit lacks

module seq_small(A, Y);
  input A;
  output Y;
  sg13g2_inv_3 g1 (
    .A(A),
    .Y(Y)
  );
endmodule
