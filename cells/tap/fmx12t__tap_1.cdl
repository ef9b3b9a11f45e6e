* fmx12t__tap_1: ties the n-well to VPWR and the substrate to VGND; it has no device.
.SUBCKT fmx12t__tap_1 VGND VNB VPB VPWR
.ENDS
