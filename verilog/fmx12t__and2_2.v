// Written by python3 -m fulcrum.specify from build/lib/fmx12t__tt_025C_1v80.lib; do not edit.
// fmx12t__and2_2: X = A & B
`timescale 1ns / 1ps
`celldefine
module fmx12t__and2_2 (A, B, X);
  input A, B;
  output X;

  assign X = A & B;

  specify
    // delays at slew 0.15 ns, load 0.016 pF
    (A => X) = (0.124, 0.161);
    (B => X) = (0.123, 0.172);
  endspecify
endmodule
`endcelldefine
