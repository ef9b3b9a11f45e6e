* fmx12t__inv_4: Y = !A, four fingers of fmx12t__inv_1
.SUBCKT fmx12t__inv_4 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN3 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
.ENDS
