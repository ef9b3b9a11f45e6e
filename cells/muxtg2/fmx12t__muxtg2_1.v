// fmx12t__muxtg2_1: X = S ? A1 : A0
`timescale 1ns / 1ps
`celldefine
module fmx12t__muxtg2_1 (A0, A1, S, X);
  input A0, A1, S;
  output X;

  assign X = S ? A1 : A0;
endmodule
`endcelldefine
