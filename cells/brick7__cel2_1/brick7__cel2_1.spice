* brick7__cel2_1: static symmetric Muller C-element, Y follows A when A = B and holds otherwise
.subckt brick7__cel2_1 A B VGND VNB VPB VPWR Y
* main stacks, A next to Z: Z falls when A = B = 1 and rises when A = B = 0
XMNA Z A M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB M B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA1 Z A K1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
XMPB1 K1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
XMPA2 Z A K2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
XMPB2 K2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
* keepers: through the output, enabled by either input, so no node is ratioed
XKNY Z Y Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKNA Q A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKNB Q B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKPY Z Y R VPB sky130_fd_pr__pfet_01v8_hvt w=0.43 l=0.15
XKPA R A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.43 l=0.15
XKPB R B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.43 l=0.15
* output
XON Y Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOP1 Y Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
XOP2 Y Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
.ends
