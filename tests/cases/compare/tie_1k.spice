* Tie cell of two 1 kohm resistors, for the hold resistance against Ohm's law
.subckt test_tie_1k VGND VNB VPB VPWR HI LO
R0 VPWR HI 1k
R1 LO VGND 1k
.ends
