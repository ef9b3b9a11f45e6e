* fmx12t__xnx2_1: X = A ^ B, X_N = !(A ^ B)
* NOR2 into AOI21 for X, NAND2 into OAI21 for X_N.
.SUBCKT fmx12t__xnx2_1 A B VGND VNB VPB VPWR X X_N
* nor = !(A | B)
XMNR0 nor A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XMNR1 nor B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XMPR0 nor A pr VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMPR1 pr B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
* X = !(A & B | nor)
XMNX0 X A nx VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMNX1 nx B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMNX2 X nor VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPX0 px A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMPX1 px B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMPX2 X nor px VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
* nand = !(A & B)
XMND0 nand A nd VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMND1 nd B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPD0 nand A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPD1 nand B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* X_N = !((A | B) & nand)
XMNY0 ny A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMNY1 ny B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMNY2 X_N nand ny VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPY0 X_N A py VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMPY1 py B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMPY2 X_N nand VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
.ENDS
