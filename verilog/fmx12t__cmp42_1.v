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
    if (!CIN&!X2&!X3&!X4 | !CIN&!X2&X3&X4 | !CIN&X2&!X3&X4 | !CIN&X2&X3&!X4 | CIN&!X2&!X3&X4 | CIN&!X2&X3&!X4 | CIN&X2&!X3&!X4 | CIN&X2&X3&X4) (X1 => SUM) = (0.457, 0.483);
    if (!CIN&!X2&!X3&X4 | !CIN&!X2&X3&!X4 | !CIN&X2&!X3&!X4 | !CIN&X2&X3&X4 | CIN&!X2&!X3&!X4 | CIN&!X2&X3&X4 | CIN&X2&!X3&X4 | CIN&X2&X3&!X4) (X1 => SUM) = (0.483, 0.437);
    if (!CIN&!X1&!X3&!X4 | !CIN&!X1&X3&X4 | !CIN&X1&!X3&X4 | !CIN&X1&X3&!X4 | CIN&!X1&!X3&X4 | CIN&!X1&X3&!X4 | CIN&X1&!X3&!X4 | CIN&X1&X3&X4) (X2 => SUM) = (0.516, 0.514);
    if (!CIN&!X1&!X3&X4 | !CIN&!X1&X3&!X4 | !CIN&X1&!X3&!X4 | !CIN&X1&X3&X4 | CIN&!X1&!X3&!X4 | CIN&!X1&X3&X4 | CIN&X1&!X3&X4 | CIN&X1&X3&!X4) (X2 => SUM) = (0.541, 0.481);
    if (!CIN&!X1&!X2&!X4 | !CIN&!X1&X2&X4 | !CIN&X1&!X2&X4 | !CIN&X1&X2&!X4 | CIN&!X1&!X2&X4 | CIN&!X1&X2&!X4 | CIN&X1&!X2&!X4 | CIN&X1&X2&X4) (X3 => SUM) = (0.438, 0.447);
    if (!CIN&!X1&!X2&X4 | !CIN&!X1&X2&!X4 | !CIN&X1&!X2&!X4 | !CIN&X1&X2&X4 | CIN&!X1&!X2&!X4 | CIN&!X1&X2&X4 | CIN&X1&!X2&X4 | CIN&X1&X2&!X4) (X3 => SUM) = (0.482, 0.420);
    if (!CIN&!X1&!X2&!X3 | !CIN&!X1&X2&X3 | !CIN&X1&!X2&X3 | !CIN&X1&X2&!X3 | CIN&!X1&!X2&X3 | CIN&!X1&X2&!X3 | CIN&X1&!X2&!X3 | CIN&X1&X2&X3) (X4 => SUM) = (0.483, 0.504);
    if (!CIN&!X1&!X2&X3 | !CIN&!X1&X2&!X3 | !CIN&X1&!X2&!X3 | !CIN&X1&X2&X3 | CIN&!X1&!X2&!X3 | CIN&!X1&X2&X3 | CIN&X1&!X2&X3 | CIN&X1&X2&!X3) (X4 => SUM) = (0.540, 0.449);
    (CIN => CARRY) = (0.167, 0.216);
    if (!CIN&!X2&!X3&X4 | !CIN&X2&X3&X4 | CIN&!X2&!X3&!X4 | CIN&X2&X3&!X4) (X1 => CARRY) = (0.457, 0.482);
    if (!CIN&!X2&X3&X4 | !CIN&X2&!X3&X4 | CIN&!X2&X3&!X4 | CIN&X2&!X3&!X4) (X1 => CARRY) = (0.484, 0.437);
    if (!CIN&!X1&!X3&X4 | !CIN&X1&X3&X4 | CIN&!X1&!X3&!X4 | CIN&X1&X3&!X4) (X2 => CARRY) = (0.516, 0.513);
    if (!CIN&!X1&X3&X4 | !CIN&X1&!X3&X4 | CIN&!X1&X3&!X4 | CIN&X1&!X3&!X4) (X2 => CARRY) = (0.540, 0.483);
    if (!CIN&!X1&!X2&X4 | !CIN&X1&X2&X4 | CIN&!X1&!X2&!X4 | CIN&X1&X2&!X4) (X3 => CARRY) = (0.437, 0.433);
    if (!CIN&!X1&X2&X4 | !CIN&X1&!X2&X4 | CIN&!X1&X2&!X4 | CIN&X1&!X2&!X4) (X3 => CARRY) = (0.482, 0.420);
    (X4 => CARRY) = (0.410, 0.461);
    (X1 => COUT) = (0.275, 0.333);
    (X2 => COUT) = (0.293, 0.319);
    (X3 => COUT) = (0.184, 0.221);
  endspecify
endmodule
`endcelldefine
