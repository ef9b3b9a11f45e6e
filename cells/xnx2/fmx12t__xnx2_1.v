// fmx12t__xnx2_1: X = A ^ B, X_N = !(A ^ B)
`timescale 1ns / 1ps
`celldefine
module fmx12t__xnx2_1 (A, B, X, X_N);
  input A, B;
  output X, X_N;

  assign X = A ^ B;
  assign X_N = !(A ^ B);
endmodule
`endcelldefine
