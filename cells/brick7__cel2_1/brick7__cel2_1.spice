* brick7__cel2_1: static symmetric Muller C-element, Y follows A when A = B and holds otherwise
.subckt brick7__cel2_1 A B VGND VNB VPB VPWR Y
* main stacks: Z falls when A = B = 1 and rises when A = B = 0
XMNA Z A M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.2
XMNB M B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.2
XMPA Z A K VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
XMPB K B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
* keepers: through the output, enabled by either input, so no node is ratioed
XKNY Z Y Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKNA Q A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKNB Q B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKPY Z Y R VPB sky130_fd_pr__pfet_01v8_hvt w=0.43 l=0.15
XKPA R A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.43 l=0.15
XKPB R B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.43 l=0.15
* output
XON Y Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOP Y Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.43 l=0.15 m=2
.ends
