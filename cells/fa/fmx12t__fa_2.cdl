* fmx12t__fa_2: SUM = A^B^CIN, COUT = (A&B) | (A&CIN) | (B&CIN)
* One XOR and two multiplexers, each a pair of transmission gates between inverters.
.SUBCKT fmx12t__fa_2 A B CIN VGND VNB VPB VPWR COUT SUM
* input inverters
XMNA ab A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPA ab A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMNB bb B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPB bb B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMNC cb CIN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPC cb CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
* true data for the transmission gates
XMNBT bt bb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPBT bt bb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMNCT ct cb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPCT ct cb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
* h = A ^ B, hn = !h
XMNH0 bt ab h VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMPH0 bt A h VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNH1 h A bb VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMPH1 h ab bb VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNHN hn h VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPHN hn h VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
* SUM = !(h ? ct : cb)
XMNS0 cb hn sn VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMPS0 cb h sn VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNS1 sn h ct VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMPS1 sn hn ct VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNSX0 SUM sn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPSX0 SUM sn VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMNSX1 SUM sn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPSX1 SUM sn VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
* COUT = !(h ? cb : ab)
XMNO0 ab hn con VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMPO0 ab h con VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNO1 con h cb VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMPO1 con hn cb VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNOX0 COUT con VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPOX0 COUT con VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMNOX1 COUT con VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPOX1 COUT con VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
.ENDS
