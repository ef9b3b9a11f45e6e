* fmx12t__tie_1: HI = 1, LO = 0
* Each output is held by its own device, whose gate a diode-connected device keeps at the other rail.
.SUBCKT fmx12t__tie_1 VGND VNB VPB VPWR HI LO
XMNT ph ph VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMPH HI ph VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMPT nl nl VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMNL LO nl VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ENDS
