* Inverter whose n-channel device is below the lvt model's least width
.subckt test_narrow A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.2 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
