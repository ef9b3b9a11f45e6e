// Written by python3 -m fulcrum.specify from build/lib/fmx12t__tt_025C_1v80.lib; do not edit.
// fmx12t__tie_1: HI = 1, LO = 0
`timescale 1ns / 1ps
`celldefine
module fmx12t__tie_1 (HI, LO);
  output HI, LO;

  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
`endcelldefine
