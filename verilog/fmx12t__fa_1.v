// Written by python3 -m fulcrum.specify from build/lib/fmx12t__tt_025C_1v80.lib; do not edit.
// fmx12t__fa_1: SUM = A ^ B ^ CIN, COUT = (A & B) | (A & CIN) | (B & CIN)
`timescale 1ns / 1ps
`celldefine
module fmx12t__fa_1 (A, B, CIN, COUT, SUM);
  input A, B, CIN;
  output COUT, SUM;

  assign SUM = A ^ B ^ CIN;
  assign COUT = (A & B) | (A & CIN) | (B & CIN);

  specify
    // delays at slew 0.15 ns, load 0.008 pF
    (A => COUT) = (0.270, 0.301);
    (B => COUT) = (0.309, 0.368);
    (CIN => COUT) = (0.171, 0.221);
    if (!B&!CIN | B&CIN) (A => SUM) = (0.309, 0.329);
    if (!B&CIN | B&!CIN) (A => SUM) = (0.325, 0.313);
    if (!A&!CIN | A&CIN) (B => SUM) = (0.314, 0.351);
    if (!A&CIN | A&!CIN) (B => SUM) = (0.348, 0.327);
    if (!A&!B | A&B) (CIN => SUM) = (0.168, 0.217);
    if (!A&B | A&!B) (CIN => SUM) = (0.264, 0.216);
  endspecify
endmodule
`endcelldefine
