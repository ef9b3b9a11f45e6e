* fmx12t__ebufn_2: Z = A while TE_B is low, high impedance while TE_B is high
* Two fingers of the clocked inverter of fmx12t__ebufn_1 on either side of Z.
.SUBCKT fmx12t__ebufn_2 A TE_B VGND VNB VPB VPWR Z
* input inverter
XMNA ab A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPA ab A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
* enable inverter
XMNT te TE_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMPT te TE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* left finger
XMNE0 n0 te VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMND0 Z ab n0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPE0 p0 TE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMPD0 Z ab p0 VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
* right finger
XMNE1 n1 te VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMND1 Z ab n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPE1 p1 TE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMPD1 Z ab p1 VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
.ENDS
