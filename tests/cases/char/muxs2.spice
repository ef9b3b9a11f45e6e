* test_muxs2: the schematic of fmx12t__muxs2_1 (no wiring), for the paired select moves
.SUBCKT test_muxs2 A0 A1 S S_N VGND VNB VPB VPWR X X_N
* data inverters
XMN0 a0b A0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP0 a0b A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN1 a1b A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP1 a1b A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* X = !(S & a1b | S_N & a0b), select devices at the output
XMNXS X S nx1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMNX1 nx1 a1b VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMNXN X S_N nx0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMNX0 nx0 a0b VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPXS px S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMPX1 px a1b VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMPXN X S_N px VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMPX0 X a0b px VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
* X_N = !(S & A1 | S_N & A0)
XMNYS X_N S ny1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMNY1 ny1 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMNYN X_N S_N ny0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMNY0 ny0 A0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPYS py S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMPY1 py A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMPYN X_N S_N py VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMPY0 X_N A0 py VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
.ENDS
