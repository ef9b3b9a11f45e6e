* fmx12t__ha_2: SUM = A ^ B, COUT = A & B
* Two pairs of transmission gates between inverters, selected by A.
.SUBCKT fmx12t__ha_2 A B VGND VNB VPB VPWR COUT SUM
* input inverters, two fingers for bb
XMNA ab A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPA ab A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMNB0 bb B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMNB1 bb B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPB0 bb B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMPB1 bb B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
* true data for the transmission gates
XMNBT bt bb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPBT bt bb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
* sn = A ? bt : bb
XMNS0 bb ab sn VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMPS0 bb A sn VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNS1 sn A bt VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMPS1 sn ab bt VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* cn = A ? bb : ab
XMNC0 ab ab cn VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMPC0 ab A cn VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNC1 cn A bb VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMPC1 cn ab bb VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* SUM = !sn, COUT = !cn, two fingers each
XMNSX0 SUM sn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMNSX1 SUM sn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPSX0 SUM sn VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMPSX1 SUM sn VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMNCX0 COUT cn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMNCX1 COUT cn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPCX0 COUT cn VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMPCX1 COUT cn VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
.ENDS
