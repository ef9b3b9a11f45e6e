// Written by python3 -m fulcrum.specify from build/lib/fmx12t__tt_025C_1v80.lib; do not edit.
// fmx12t__ha_2: SUM = A ^ B, COUT = A & B
`timescale 1ns / 1ps
`celldefine
module fmx12t__ha_2 (A, B, COUT, SUM);
  input A, B;
  output COUT, SUM;

  assign SUM = A ^ B;
  assign COUT = A & B;

  specify
    // delays at slew 0.15 ns, load 0.016 pF
    (A => COUT) = (0.150, 0.262);
    (B => COUT) = (0.145, 0.185);
    if (!B) (A => SUM) = (0.156, 0.179);
    if (B) (A => SUM) = (0.224, 0.175);
    if (!A) (B => SUM) = (0.146, 0.183);
    if (A) (B => SUM) = (0.234, 0.200);
  endspecify
endmodule
`endcelldefine
