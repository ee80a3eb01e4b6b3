// Planted case: a block that names a cell no LEF defines.
module stscl_ring (VBN, VBP, Y, Y_N);
  input VBN, VBP;
  output Y, Y_N;
  stscl_nokit u0 (.A(Y), .A_N(Y_N), .Y(Y_N), .Y_N(Y), .VBN(VBN), .VBP(VBP));
endmodule
