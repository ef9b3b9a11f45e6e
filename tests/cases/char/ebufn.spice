* Three-state buffer: an input and an enable inverter and a clocked inverter onto Z, with drain areas so that Z has
* junction capacitance while it floats
.subckt test_ebufn A TE_B VGND VNB VPB VPWR Z
X0 ab A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X1 ab A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X2 te TE_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X3 te TE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X4 n te VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X5 Z ab n VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X6 p TE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
X7 Z ab p VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
.ends
