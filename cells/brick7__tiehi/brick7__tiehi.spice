* brick7__tiehi: HI = 1 through a pfet, whose gate an nfet gated by HI holds low
.subckt brick7__tiehi HI VGND VNB VPB VPWR
XP HI L VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XN L HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
