// Written by python3 -m fulcrum.specify from build/lib/fmx12t__tt_025C_1v80.lib; do not edit.
// fmx12t__buf_4: X = A
`timescale 1ns / 1ps
`celldefine
module fmx12t__buf_4 (A, X);
  input A;
  output X;

  assign X = A;

  specify
    // delays at slew 0.15 ns, load 0.032 pF
    (A => X) = (0.171, 0.188);
  endspecify
endmodule
`endcelldefine
