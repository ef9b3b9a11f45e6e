* Inverter whose output resistor has lost a node and its value, as a cut-off extraction might leave it
.subckt test_garbled A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
R1 Y
.ends
