// fmx12t__and2_1: X = A & B
`timescale 1ns / 1ps
`celldefine
module fmx12t__and2_1 (A, B, X);
  input A, B;
  output X;

  assign X = A & B;
endmodule
`endcelldefine
