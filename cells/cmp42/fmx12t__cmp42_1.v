// fmx12t__cmp42_1: SUM = X1 ^ X2 ^ X3 ^ X4 ^ CIN, CARRY = (X1 ^ X2 ^ X3 ^ X4) ? CIN : X4, COUT = (X1 ^ X2) ? X3 : X1
`timescale 1ns / 1ps
`celldefine
module fmx12t__cmp42_1 (CIN, X1, X2, X3, X4, CARRY, COUT, SUM);
  input CIN, X1, X2, X3, X4;
  output CARRY, COUT, SUM;

  wire p = X1 ^ X2 ^ X3 ^ X4;
  assign SUM = p ^ CIN;
  assign CARRY = p ? CIN : X4;
  assign COUT = (X1 ^ X2) ? X3 : X1;
endmodule
`endcelldefine
