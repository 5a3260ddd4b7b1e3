// Small mapped netlist

module seq_small(CLK, A, B, Q);
  input CLK;
  input A;
  input B;
  output Q;
  wire \n[0] ;
  wire n1;
  sg13g2_nand2_1 g1 (
    .B(B),
    .A(A),
    .Y(\n[0] )
  );
  sg13g2_inv_1 g2 (.A(\n[0] ), .Y(n1));
  sg13g2_dfrbpq_1 g3 (
    .RESET_B(A),
    .D(n1),
    .CLK(CLK),
    .Q(Q)
  );
endmodule
