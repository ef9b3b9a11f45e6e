// Written by python3 -m fulcrum.specify from build/lib/fmx12t__tt_025C_1v80.lib; do not edit.
// fmx12t__cmp42_1: SUM = X1 ^ X2 ^ X3 ^ X4 ^ CIN, CARRY = (X1 ^ X2 ^ X3 ^ X4) ? CIN : X4, COUT = (X1 ^ X2) ? X3 : X1
`timescale 1ns / 1ps
`celldefine
module fmx12t__cmp42_1 (CIN, X1, X2, X3, X4, CARRY, COUT, SUM);
  input CIN, X1, X2, X3, X4;
  output CARRY, COUT, SUM;

  wire p = X1 ^ X2 ^ X3 ^ X4;
  assign SUM = p ^ CIN;
  assign CARRY = p ? CIN : X4;
  assign COUT = (X1 ^ X2) ? X3 : X1;

  specify
    // delays at slew 0.15 ns, load 0.008 pF
    if (!X1&!X2&!X3&!X4 | !X1&!X2&X3&X4 | !X1&X2&!X3&X4 | !X1&X2&X3&!X4 | X1&!X2&!X3&X4 | X1&!X2&X3&!X4 | X1&X2&!X3&!X4 | X1&X2&X3&X4) (CIN => SUM) = (0.165, 0.213);
    if (!X1&!X2&!X3&X4 | !X1&!X2&X3&!X4 | !X1&X2&!X3&!X4 | !X1&X2&X3&X4 | X1&!X2&!X3&!X4 | X1&!X2&X3&X4 | X1&X2&!X3&X4 | X1&X2&X3&!X4) (CIN => SUM) = (0.257, 0.206);
    if (!CIN&!X2&!X3&!X4 | !CIN&!X2&X3&X4 | !CIN&X2&!X3&X4 | !CIN&X2&X3&!X4 | CIN&!X2&!X3&X4 | CIN&!X2&X3&!X4 | CIN&X2&!X3&!X4 | CIN&X2&X3&X4) (X1 => SUM) = (0.464, 0.487);
    if (!CIN&!X2&!X3&X4 | !CIN&!X2&X3&!X4 | !CIN&X2&!X3&!X4 | !CIN&X2&X3&X4 | CIN&!X2&!X3&!X4 | CIN&!X2&X3&X4 | CIN&X2&!X3&X4 | CIN&X2&X3&!X4) (X1 => SUM) = (0.489, 0.439);
    if (!CIN&!X1&!X3&!X4 | !CIN&!X1&X3&X4 | !CIN&X1&!X3&X4 | !CIN&X1&X3&!X4 | CIN&!X1&!X3&X4 | CIN&!X1&X3&!X4 | CIN&X1&!X3&!X4 | CIN&X1&X3&X4) (X2 => SUM) = (0.527, 0.520);
    if (!CIN&!X1&!X3&X4 | !CIN&!X1&X3&!X4 | !CIN&X1&!X3&!X4 | !CIN&X1&X3&X4 | CIN&!X1&!X3&!X4 | CIN&!X1&X3&X4 | CIN&X1&!X3&X4 | CIN&X1&X3&!X4) (X2 => SUM) = (0.546, 0.493);
    if (!CIN&!X1&!X2&!X4 | !CIN&!X1&X2&X4 | !CIN&X1&!X2&X4 | !CIN&X1&X2&!X4 | CIN&!X1&!X2&X4 | CIN&!X1&X2&!X4 | CIN&X1&!X2&!X4 | CIN&X1&X2&X4) (X3 => SUM) = (0.434, 0.455);
    if (!CIN&!X1&!X2&X4 | !CIN&!X1&X2&!X4 | !CIN&X1&!X2&!X4 | !CIN&X1&X2&X4 | CIN&!X1&!X2&!X4 | CIN&!X1&X2&X4 | CIN&X1&!X2&X4 | CIN&X1&X2&!X4) (X3 => SUM) = (0.490, 0.427);
    if (!CIN&!X1&!X2&!X3 | !CIN&!X1&X2&X3 | !CIN&X1&!X2&X3 | !CIN&X1&X2&!X3 | CIN&!X1&!X2&X3 | CIN&!X1&X2&!X3 | CIN&X1&!X2&!X3 | CIN&X1&X2&X3) (X4 => SUM) = (0.482, 0.502);
    if (!CIN&!X1&!X2&X3 | !CIN&!X1&X2&!X3 | !CIN&X1&!X2&!X3 | !CIN&X1&X2&X3 | CIN&!X1&!X2&!X3 | CIN&!X1&X2&X3 | CIN&X1&!X2&X3 | CIN&X1&X2&!X3) (X4 => SUM) = (0.538, 0.447);
    (CIN => CARRY) = (0.167, 0.216);
    if (!CIN&!X2&!X3&X4 | !CIN&X2&X3&X4 | CIN&!X2&!X3&!X4 | CIN&X2&X3&!X4) (X1 => CARRY) = (0.463, 0.485);
    if (!CIN&!X2&X3&X4 | !CIN&X2&!X3&X4 | CIN&!X2&X3&!X4 | CIN&X2&!X3&!X4) (X1 => CARRY) = (0.489, 0.440);
    if (!CIN&!X1&!X3&X4 | !CIN&X1&X3&X4 | CIN&!X1&!X3&!X4 | CIN&X1&X3&!X4) (X2 => CARRY) = (0.528, 0.518);
    if (!CIN&!X1&X3&X4 | !CIN&X1&!X3&X4 | CIN&!X1&X3&!X4 | CIN&X1&!X3&!X4) (X2 => CARRY) = (0.544, 0.494);
    if (!CIN&!X1&!X2&X4 | !CIN&X1&X2&X4 | CIN&!X1&!X2&!X4 | CIN&X1&X2&!X4) (X3 => CARRY) = (0.433, 0.437);
    if (!CIN&!X1&X2&X4 | !CIN&X1&!X2&X4 | CIN&!X1&X2&!X4 | CIN&X1&!X2&!X4) (X3 => CARRY) = (0.491, 0.427);
    (X4 => CARRY) = (0.413, 0.465);
    (X1 => COUT) = (0.286, 0.334);
    (X2 => COUT) = (0.294, 0.331);
    (X3 => COUT) = (0.189, 0.226);
  endspecify
endmodule
`endcelldefine
