// A one-driver mult8 written for the tests of the OpenSTA reader; not a generated netlist.
module mult8 (oe_n, a, p);
  input oe_n;
  input [0:0] a;
  output [0:0] p;
  sky130_fd_sc_hd__ebufn_1 out0 (.A(a[0]), .TE_B(oe_n), .Z(p[0]));
endmodule
