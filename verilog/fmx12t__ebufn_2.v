// Written by python3 -m fulcrum.specify from build/lib/fmx12t__tt_025C_1v80.lib; do not edit.
// fmx12t__ebufn_2: Z = A while TE_B is low, high impedance while TE_B is high
`timescale 1ns / 1ps
`celldefine
module fmx12t__ebufn_2 (A, TE_B, Z);
  input A, TE_B;
  output Z;

  bufif0 (Z, A, TE_B);

  specify
    // delays at slew 0.15 ns, load 0.016 pF
    (A => Z) = (0.161, 0.153);
    (TE_B => Z) = (0.158, 0.139);
  endspecify
endmodule
`endcelldefine
