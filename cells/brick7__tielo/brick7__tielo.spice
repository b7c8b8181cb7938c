* brick7__tielo: LO = 0 through an nfet, whose gate a pfet gated by LO holds high
.subckt brick7__tielo LO VGND VNB VPB VPWR
XN LO H VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP H LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
.ends
