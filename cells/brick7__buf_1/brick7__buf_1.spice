* brick7__buf_1: X = A, a first stage of one hvt pfet finger of 0.895/0.15 and an nfet of 0.42/0.15, an output stage of two of each, nfets 0.42/0.16
.subckt brick7__buf_1 A VGND VNB VPB VPWR X
XN1 N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 N A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
XN2 X N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.16 m=2
XP2 X N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15 m=2
.ends
