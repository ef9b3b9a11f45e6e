// Written by python3 -m fulcrum.specify from build/lib/fmx12t__tt_025C_1v80.lib; do not edit.
// fmx12t__muxtg2_1: X = S ? A1 : A0
`timescale 1ns / 1ps
`celldefine
module fmx12t__muxtg2_1 (A0, A1, S, X);
  input A0, A1, S;
  output X;

  assign X = S ? A1 : A0;

  specify
    // delays at slew 0.15 ns, load 0.008 pF
    (A0 => X) = (0.149, 0.174);
    (A1 => X) = (0.153, 0.183);
    if (!A0&A1) (S => X) = (0.137, 0.167);
    if (A0&!A1) (S => X) = (0.191, 0.152);
  endspecify
endmodule
`endcelldefine
