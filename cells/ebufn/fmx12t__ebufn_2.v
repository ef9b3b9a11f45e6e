// fmx12t__ebufn_2: Z = A while TE_B is low, high impedance while TE_B is high
`timescale 1ns / 1ps
`celldefine
module fmx12t__ebufn_2 (A, TE_B, Z);
  input A, TE_B;
  output Z;

  bufif0 (Z, A, TE_B);
endmodule
`endcelldefine
