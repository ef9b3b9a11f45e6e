// fmx12t__ha_2: SUM = A ^ B, COUT = A & B
`timescale 1ns / 1ps
`celldefine
module fmx12t__ha_2 (A, B, COUT, SUM);
  input A, B;
  output COUT, SUM;

  assign SUM = A ^ B;
  assign COUT = A & B;
endmodule
`endcelldefine
