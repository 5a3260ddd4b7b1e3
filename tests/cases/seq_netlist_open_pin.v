// Netlist with a pin left open

module seq_small(A, B, Y);
  input A;
  input B;
  output Y;
  sg13g2_nand2_1 g1 (
    .A(A),
    .Y(Y)
  );
endmodule
