// fmx12t__muxi2t_1: Y = !(S ? A1 : A0)
`timescale 1ns / 1ps
`celldefine
module fmx12t__muxi2t_1 (A0, A1, S, Y);
  input A0, A1, S;
  output Y;

  assign Y = !(S ? A1 : A0);
endmodule
`endcelldefine
