// Written by python3 -m fulcrum.specify from build/lib/fmx12t__tt_025C_1v80.lib; do not edit.
// fmx12t__fa_2: SUM = A ^ B ^ CIN, COUT = (A & B) | (A & CIN) | (B & CIN)
`timescale 1ns / 1ps
`celldefine
module fmx12t__fa_2 (A, B, CIN, COUT, SUM);
  input A, B, CIN;
  output COUT, SUM;

  assign SUM = A ^ B ^ CIN;
  assign COUT = (A & B) | (A & CIN) | (B & CIN);

  specify
    // delays at slew 0.15 ns, load 0.016 pF
    (A => COUT) = (0.285, 0.334);
    (B => COUT) = (0.337, 0.399);
    (CIN => COUT) = (0.187, 0.244);
    if (!B&!CIN | B&CIN) (A => SUM) = (0.342, 0.362);
    if (!B&CIN | B&!CIN) (A => SUM) = (0.356, 0.347);
    if (!A&!CIN | A&CIN) (B => SUM) = (0.343, 0.382);
    if (!A&CIN | A&!CIN) (B => SUM) = (0.380, 0.361);
    if (!A&!B | A&B) (CIN => SUM) = (0.185, 0.241);
    if (!A&B | A&!B) (CIN => SUM) = (0.293, 0.248);
  endspecify
endmodule
`endcelldefine
