// Written by python3 -m fulcrum.specify from build/lib/fmx12t__tt_025C_1v80.lib; do not edit.
// fmx12t__muxi2t_1: Y = !(S ? A1 : A0)
`timescale 1ns / 1ps
`celldefine
module fmx12t__muxi2t_1 (A0, A1, S, Y);
  input A0, A1, S;
  output Y;

  assign Y = !(S ? A1 : A0);

  specify
    // delays at slew 0.15 ns, load 0.008 pF
    (A0 => Y) = (0.182, 0.087);
    (A1 => Y) = (0.183, 0.088);
    if (A0&!A1) (S => Y) = (0.201, 0.162);
    if (!A0&A1) (S => Y) = (0.188, 0.080);
  endspecify
endmodule
`endcelldefine
