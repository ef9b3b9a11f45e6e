// fmx12t__muxs2_1: X = S ? A1 : A0 and X_N = !X while S ^ S_N; x while S equals S_N
`timescale 1ns / 1ps
`celldefine
module fmx12t__muxs2_1 (A0, A1, S, S_N, X, X_N);
  input A0, A1, S, S_N;
  output X, X_N;

  wire legal = S ^ S_N;
  assign X = legal ? (S ? A1 : A0) : 1'bx;
  assign X_N = legal ? !(S ? A1 : A0) : 1'bx;
endmodule
`endcelldefine
