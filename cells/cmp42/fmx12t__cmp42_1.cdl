* fmx12t__cmp42_1: SUM = X1^X2^X3^X4^CIN, CARRY = (X1^X2^X3^X4) ? CIN : X4, COUT = (X1^X2) ? X3 : X1
* Three XOR stages and three multiplexers, each a pair of transmission gates between inverters.
.SUBCKT fmx12t__cmp42_1 CIN X1 X2 X3 X4 VGND VNB VPB VPWR CARRY COUT SUM
* input inverters
XMN1 x1b X1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMP1 x1b X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN2 x2b X2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMP2 x2b X2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMN3 x3b X3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMP3 x3b X3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN4 x4b X4 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMP4 x4b X4 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMNC cinb CIN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPC cinb CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
* true data for the transmission gates
XMN2T x2t x2b VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMP2T x2t x2b VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMN4T x4t x4b VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMP4T x4t x4b VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMNCT cint cinb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPCT cint cinb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
* h = X1 ^ X2, hn = !h
XMNH0 x2t x1b h VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMPH0 x2t X1 h VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNH1 h X1 x2b VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMPH1 h x1b x2b VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNHN hn h VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPHN hn h VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
* k = X3 ^ X4, kn = !k
XMNK0 x4t x3b k VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMPK0 x4t X3 k VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNK1 k X3 x4b VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMPK1 k x3b x4b VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNKN kn k VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPKN kn k VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
* pi = h ^ k, then pn and p
XMNP0 k hn pi VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMPP0 k h pi VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNP1 pi h kn VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMPP1 pi hn kn VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNPN pn pi VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPPN pn pi VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMNPP p pn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPPP p pn VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
* COUT = !(h ? x3b : x2b)
XMNO0 x2b hn oi VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMPO0 x2b h oi VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNO1 oi h x3b VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMPO1 oi hn x3b VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNOX COUT oi VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPOX COUT oi VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
* CARRY = !(p ? cinb : x4b)
XMNC0 x4b pn ci VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMPC0 x4b p ci VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNC1 ci p cinb VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMPC1 ci pn cinb VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNCX CARRY ci VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPCX CARRY ci VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
* SUM = !(p ? cint : cinb)
XMNS0 cinb pn si VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMPS0 cinb p si VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNS1 si p cint VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMPS1 si pn cint VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNSX SUM si VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPSX SUM si VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
.ENDS
