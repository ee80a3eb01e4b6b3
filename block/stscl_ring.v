// Ring oscillator of five stscl_buf stages and one stscl_mux2 stage, biased by stscl_rbias, and a short chain of
// kit cells.
module stscl_ring (IREF, VREF, VBN, VBP, SEL, SEL_N, IN, OUT, Y, Y_N);
  input IREF, VREF, SEL, SEL_N, IN;
  output VBN, VBP, OUT, Y, Y_N;
  wire n1, n1_n, n2, n2_n, n3, n3_n, n4, n4_n, n5, n5_n, k1;

  // replica bias of the ring
  stscl_rbias ub (.IREF(IREF), .VREF(VREF), .VBN(VBN), .VBP(VBP));

  // STSCL ring, stage u4 inverting by its swapped outputs
  stscl_buf u0 (.A(Y), .A_N(Y_N), .Y(n1), .Y_N(n1_n), .VBN(VBN), .VBP(VBP));
  stscl_buf u1 (.A(n1), .A_N(n1_n), .Y(n2), .Y_N(n2_n), .VBN(VBN), .VBP(VBP));
  stscl_buf u2 (.A(n2), .A_N(n2_n), .Y(n3), .Y_N(n3_n), .VBN(VBN), .VBP(VBP));
  stscl_buf u3 (.A(n3), .A_N(n3_n), .Y(n4), .Y_N(n4_n), .VBN(VBN), .VBP(VBP));
  stscl_buf u4 (.A(n4), .A_N(n4_n), .Y(n5_n), .Y_N(n5), .VBN(VBN), .VBP(VBP));

  // Mux stage with its select held from SEL and SEL_N. A1 takes the same pair as A0, so the ring runs whichever
  // way the select is held, and n5 and n5_n each carry two equal data gates.
  stscl_mux2 u5 (.A0(n5), .A0_N(n5_n), .A1(n5), .A1_N(n5_n), .S(SEL), .S_N(SEL_N), .Y(Y), .Y_N(Y_N),
                 .VBN(VBN), .VBP(VBP));

  // kit cells on the kit's own rows
  sg13g2_buf_1 k0 (.A(IN), .X(k1));
  sg13g2_inv_1 k2 (.A(k1), .Y(OUT));
endmodule
