* fmx12t__buf_1: X = A, two inverters of fmx12t__inv_1 size
.SUBCKT fmx12t__buf_1 A VGND VNB VPB VPWR X
* input stage
XMNA an A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMPA an A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
* output stage
XMNX X an VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMPX X an VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
.ENDS
