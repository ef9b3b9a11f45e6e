* fmx12t fill cells: rails and wells, no device.
.SUBCKT fmx12t__fill_1 VGND VNB VPB VPWR
.ENDS
.SUBCKT fmx12t__fill_2 VGND VNB VPB VPWR
.ENDS
.SUBCKT fmx12t__fill_4 VGND VNB VPB VPWR
.ENDS
.SUBCKT fmx12t__fill_8 VGND VNB VPB VPWR
.ENDS
