* fmx12t__muxi2t_1: Y = !(S ? A1 : A0)
* A select inverter and two clocked inverters onto Y.
.SUBCKT fmx12t__muxi2t_1 A0 A1 S VGND VNB VPB VPWR Y
* select inverter
XMNS sb S VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XMPS sb S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* A0 branch, on while S is low; the enable devices sit at the rails and the data devices at Y
XMNE0 n0 sb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMN0 Y A0 n0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPE0 p0 S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMP0 Y A0 p0 VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
* A1 branch, on while S is high
XMNE1 n1 S VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMN1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPE1 p1 sb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMP1 Y A1 p1 VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
.ENDS
