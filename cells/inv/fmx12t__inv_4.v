// fmx12t__inv_4: Y = !A
`timescale 1ns / 1ps
`celldefine
module fmx12t__inv_4 (A, Y);
  input A;
  output Y;

  assign Y = !A;
endmodule
`endcelldefine
