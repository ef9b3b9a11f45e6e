* fmx12t__buf_4: X = A, an fmx12t__inv_1 stage into four fingers
.SUBCKT fmx12t__buf_4 A VGND VNB VPB VPWR X
* input stage
XMNA an A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMPA an A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
* output stage
XMNX0 X an VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMNX1 X an VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMNX2 X an VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMNX3 X an VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMPX0 X an VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMPX1 X an VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMPX2 X an VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMPX3 X an VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
.ENDS
