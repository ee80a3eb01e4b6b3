// a three-stage ring of buffers, the last inverting, with a kit fill cell
module ring3 (Y, Y_N);
  output Y, Y_N;
  wire n1, n1_n, n2, n2_n;

  stscl_buf u0 (.A(Y), .A_N(Y_N), .Y(n1), .Y_N(n1_n), .VBN(VBN), .VBP(VBP));
  stscl_buf u1 (.A(n1), .A_N(n1_n), .Y(n2), .Y_N(n2_n), .VBN(VBN), .VBP(VBP));
  stscl_buf u2 (.A(n2), .A_N(n2_n), .Y(Y_N), .Y_N(Y), .VBN(VBN), .VBP(VBP));
  sg13g2_fill_2 FILLER_0_0 ();
endmodule
