* fmx12t__and2_1: X = A & B, a NAND2 into an inverter
.SUBCKT fmx12t__and2_1 A B VGND VNB VPB VPWR X
* y = !(A & B), A nearest y
XMNA y A m VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMNB m B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPA y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMPB y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
* output stage
XMNX X y VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMPX X y VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
.ENDS
