* Output with no solution once A passes half the supply, so the transient cannot converge
.subckt test_stuck A Y VGND VNB VPB VPWR
X0 n A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
B0 Y VGND V = v(A) > 0.9 ? (v(Y) > 0.5 ? 0 : 1.8) : 1.8
C0 Y VGND 1f
.ends
