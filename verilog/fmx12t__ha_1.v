// Written by python3 -m fulcrum.specify from build/lib/fmx12t__tt_025C_1v80.lib; do not edit.
// fmx12t__ha_1: SUM = A ^ B, COUT = A & B
`timescale 1ns / 1ps
`celldefine
module fmx12t__ha_1 (A, B, COUT, SUM);
  input A, B;
  output COUT, SUM;

  assign SUM = A ^ B;
  assign COUT = A & B;

  specify
    // delays at slew 0.15 ns, load 0.008 pF
    (A => COUT) = (0.129, 0.230);
    (B => COUT) = (0.131, 0.167);
    if (!B) (A => SUM) = (0.133, 0.151);
    if (B) (A => SUM) = (0.204, 0.151);
    if (!A) (B => SUM) = (0.132, 0.165);
    if (A) (B => SUM) = (0.212, 0.172);
  endspecify
endmodule
`endcelldefine
