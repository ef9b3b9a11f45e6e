// Written by python3 -m fulcrum.specify from build/lib/fmx12t__tt_025C_1v80.lib; do not edit.
// fmx12t__xnx2_1: X = A ^ B, X_N = !(A ^ B)
`timescale 1ns / 1ps
`celldefine
module fmx12t__xnx2_1 (A, B, X, X_N);
  input A, B;
  output X, X_N;

  assign X = A ^ B;
  assign X_N = !(A ^ B);

  specify
    // delays at slew 0.15 ns, load 0.008 pF
    if (!B) (A => X) = (0.178, 0.159);
    if (B) (A => X) = (0.183, 0.088);
    if (!A) (B => X) = (0.180, 0.168);
    if (A) (B => X) = (0.199, 0.083);
    if (B) (A => X_N) = (0.118, 0.155);
    if (!B) (A => X_N) = (0.188, 0.079);
    if (A) (B => X_N) = (0.119, 0.165);
    if (!A) (B => X_N) = (0.198, 0.086);
  endspecify
endmodule
`endcelldefine
