* Inverter that drives 50 fF inside the cell, for the energy check against C V^2
.subckt test_inv_cap A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
C0 Y VGND 50f
.ends
