// written by isotail char; edits are overwritten
`timescale 1ns/1ps
module stscl_rbias (IREF, VREF, VBN, VBP);
  input IREF, VREF;
  output VBN, VBP;
endmodule
