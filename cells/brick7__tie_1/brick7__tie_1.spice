* brick7__tie_1: HI = 1 through a pfet gated by LO, LO = 0 through an nfet gated by HI
.subckt brick7__tie_1 HI LO VGND VNB VPB VPWR
XP HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XN LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
