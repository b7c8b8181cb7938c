* brick7__inv_2: Y = !A, four hvt pfet fingers of 0.895/0.15 and two nfets of 0.42/0.16
.subckt brick7__inv_2 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.16 m=2
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15 m=4
.ends
