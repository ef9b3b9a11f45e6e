// Written by python3 -m fulcrum.specify from build/lib/fmx12t__tt_025C_1v80.lib; do not edit.
// fmx12t__muxs2_1: X = S ? A1 : A0 and X_N = !X while S ^ S_N; x while S equals S_N
`timescale 1ns / 1ps
`celldefine
module fmx12t__muxs2_1 (A0, A1, S, S_N, X, X_N);
  input A0, A1, S, S_N;
  output X, X_N;

  wire legal = S ^ S_N;
  assign X = legal ? (S ? A1 : A0) : 1'bx;
  assign X_N = legal ? !(S ? A1 : A0) : 1'bx;

  specify
    // delays at slew 0.15 ns, load 0.008 pF
    (A0 => X) = (0.192, 0.158);
    (A1 => X) = (0.221, 0.173);
    if (!A0&A1) (S => X) = (0.162, 0.076);
    if (A0&!A1) (S => X) = (0.188, 0.087);
    if (A0&!A1) (S_N => X) = (0.188, 0.087);
    if (!A0&A1) (S_N => X) = (0.162, 0.076);
    (A0 => X_N) = (0.177, 0.074);
    (A1 => X_N) = (0.201, 0.090);
    if (A0&!A1) (S => X_N) = (0.163, 0.076);
    if (!A0&A1) (S => X_N) = (0.186, 0.086);
    if (!A0&A1) (S_N => X_N) = (0.186, 0.086);
    if (A0&!A1) (S_N => X_N) = (0.163, 0.076);
  endspecify
endmodule
`endcelldefine
