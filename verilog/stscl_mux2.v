// written by isotail char; edits are overwritten
`timescale 1ns/1ps
module stscl_mux2 (A0, A0_N, A1, A1_N, S, S_N, Y, Y_N, VBN, VBP);
  input A0, A0_N, A1, A1_N, S, S_N, VBN, VBP;
  output Y, Y_N;
  assign Y = (~S & A0) | (S & A1);
  assign Y_N = ~((~S & A0) | (S & A1));
  specify
    (A0 => Y) = (3841, 2643);
    (A1 => Y) = (3876, 2580);
    (S => Y) = (4581, 4053);
    (A0 => Y_N) = (3710, 2454);
    (A1 => Y_N) = (3712, 2535);
    (S => Y_N) = (4405, 3892);
  endspecify
endmodule
