// written by isotail char; edits are overwritten
`timescale 1ns/1ps
module stscl_mux2 (A0, A0_N, A1, A1_N, S, S_N, Y, Y_N, VBN, VBP);
  input A0, A0_N, A1, A1_N, S, S_N, VBN, VBP;
  output Y, Y_N;
  assign Y = (~S & A0) | (S & A1);
  assign Y_N = ~((~S & A0) | (S & A1));
  specify
    (A0 => Y) = (3832, 2659);
    (A1 => Y) = (3988, 2651);
    (S => Y) = (4583, 3863);
    (A0 => Y_N) = (3622, 2438);
    (A1 => Y_N) = (3738, 2601);
    (S => Y_N) = (4301, 3716);
  endspecify
endmodule
