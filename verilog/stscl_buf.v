// written by isotail char; edits are overwritten
`timescale 1ns/1ps
module stscl_buf (A, A_N, Y, Y_N, VBN, VBP);
  input A, A_N, VBN, VBP;
  output Y, Y_N;
  assign Y = A;
  assign Y_N = ~A;
  specify
    (A => Y) = (2901, 2266);
    (A => Y_N) = (3032, 2264);
  endspecify
endmodule
