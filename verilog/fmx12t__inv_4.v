// Written by python3 -m fulcrum.specify from build/lib/fmx12t__tt_025C_1v80.lib; do not edit.
// fmx12t__inv_4: Y = !A
`timescale 1ns / 1ps
`celldefine
module fmx12t__inv_4 (A, Y);
  input A;
  output Y;

  assign Y = !A;

  specify
    // delays at slew 0.15 ns, load 0.032 pF
    (A => Y) = (0.105, 0.089);
  endspecify
endmodule
`endcelldefine
