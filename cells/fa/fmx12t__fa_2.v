// fmx12t__fa_2: SUM = A ^ B ^ CIN, COUT = (A & B) | (A & CIN) | (B & CIN)
`timescale 1ns / 1ps
`celldefine
module fmx12t__fa_2 (A, B, CIN, COUT, SUM);
  input A, B, CIN;
  output COUT, SUM;

  assign SUM = A ^ B ^ CIN;
  assign COUT = (A & B) | (A & CIN) | (B & CIN);
endmodule
`endcelldefine
