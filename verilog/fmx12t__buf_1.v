// Written by python3 -m fulcrum.specify from build/lib/fmx12t__tt_025C_1v80.lib; do not edit.
// fmx12t__buf_1: X = A
`timescale 1ns / 1ps
`celldefine
module fmx12t__buf_1 (A, X);
  input A;
  output X;

  assign X = A;

  specify
    // delays at slew 0.15 ns, load 0.008 pF
    (A => X) = (0.120, 0.136);
  endspecify
endmodule
`endcelldefine
