* fmx12t__ebufn_1: Z = A while TE_B is low, high impedance while TE_B is high
.SUBCKT fmx12t__ebufn_1 A TE_B VGND VNB VPB VPWR Z
* input inverter
XMNA ab A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMPA ab A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* enable inverter
XMNT te TE_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMPT te TE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* clocked inverter, enable devices at the rails
XMNE n te VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMND Z ab n VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPE p TE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMPD Z ab p VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
.ENDS
