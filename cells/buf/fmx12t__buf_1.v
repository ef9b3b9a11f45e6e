// fmx12t__buf_1: X = A
`timescale 1ns / 1ps
`celldefine
module fmx12t__buf_1 (A, X);
  input A;
  output X;

  assign X = A;
endmodule
`endcelldefine
