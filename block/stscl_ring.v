// Ring oscillator of five stscl_buf stages, the last one inverting, biased by stscl_rbias, and a short
// chain of kit cells.
module stscl_ring (IREF, VREF, VBN, VBP, IN, OUT, Y, Y_N);
  input IREF, VREF, IN;
  output VBN, VBP, OUT, Y, Y_N;
  wire n1, n1_n, n2, n2_n, n3, n3_n, n4, n4_n, k1;

  // replica bias of the ring
  stscl_rbias ub (.IREF(IREF), .VREF(VREF), .VBN(VBN), .VBP(VBP));

  // STSCL ring, stage u4 inverting by its swapped outputs
  stscl_buf u0 (.A(Y), .A_N(Y_N), .Y(n1), .Y_N(n1_n), .VBN(VBN), .VBP(VBP));
  stscl_buf u1 (.A(n1), .A_N(n1_n), .Y(n2), .Y_N(n2_n), .VBN(VBN), .VBP(VBP));
  stscl_buf u2 (.A(n2), .A_N(n2_n), .Y(n3), .Y_N(n3_n), .VBN(VBN), .VBP(VBP));
  stscl_buf u3 (.A(n3), .A_N(n3_n), .Y(n4), .Y_N(n4_n), .VBN(VBN), .VBP(VBP));
  stscl_buf u4 (.A(n4), .A_N(n4_n), .Y(Y_N), .Y_N(Y), .VBN(VBN), .VBP(VBP));

  // kit cells on the kit's own rows
  sg13g2_buf_1 k0 (.A(IN), .X(k1));
  sg13g2_inv_1 k2 (.A(k1), .Y(OUT));
endmodule
