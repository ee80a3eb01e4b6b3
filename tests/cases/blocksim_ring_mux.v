// a three-stage ring of two buffers, the second inverting, and a mux whose select pair is a pair of block inputs
module ring_mux (SEL, SEL_N, Y, Y_N);
  input SEL, SEL_N;
  output Y, Y_N;
  wire n1, n1_n, n2, n2_n;

  stscl_buf u0 (.A(Y), .A_N(Y_N), .Y(n1), .Y_N(n1_n), .VBN(VBN), .VBP(VBP));
  stscl_buf u1 (.A(n1), .A_N(n1_n), .Y(n2_n), .Y_N(n2), .VBN(VBN), .VBP(VBP));
  stscl_mux2 u2 (.A0(n2), .A0_N(n2_n), .A1(n2), .A1_N(n2_n), .S(SEL), .S_N(SEL_N), .Y(Y), .Y_N(Y_N), .VBN(VBN),
                 .VBP(VBP));
endmodule
