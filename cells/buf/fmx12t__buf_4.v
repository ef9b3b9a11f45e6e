// fmx12t__buf_4: X = A
`timescale 1ns / 1ps
`celldefine
module fmx12t__buf_4 (A, X);
  input A;
  output X;

  assign X = A;
endmodule
`endcelldefine
