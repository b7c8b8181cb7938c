* brick7__inv_1: Y = !A, hvt pfet in two fingers and a longer nfet for equal rise and fall at tt
.subckt brick7__inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.165
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
.ends
