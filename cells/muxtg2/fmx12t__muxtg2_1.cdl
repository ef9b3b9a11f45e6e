* fmx12t__muxtg2_1: X = S ? A1 : A0
* Input inverters, two transmission gates onto m, and an output inverter.
.SUBCKT fmx12t__muxtg2_1 A0 A1 S VGND VNB VPB VPWR X
* select inverter
XMNS sb S VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMPS sb S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* data inverters
XMN0 a0b A0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMP0 a0b A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN1 a1b A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMP1 a1b A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* transmission gates, A0 side open while S is low
XMNT0 a0b sb m VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMPT0 a0b S m VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNT1 a1b S m VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMPT1 a1b sb m VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* output inverter
XMNX X m VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPX X m VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
.ENDS
