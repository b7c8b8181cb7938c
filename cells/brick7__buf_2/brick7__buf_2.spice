* brick7__buf_2: X = A, a first stage of two hvt pfet fingers of 0.895/0.15 and two nfets of 0.42/0.25, an output stage of four of each, nfets 0.42/0.15
.subckt brick7__buf_2 A VGND VNB VPB VPWR X
XN1 N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 m=2
XP1 N A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15 m=2
XN2 X N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4
XP2 X N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15 m=4
.ends
