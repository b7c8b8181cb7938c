* brick7__nand2_1: Y = !(A & B), A at VGND and B at Y in the nfet stack, two hvt pfet fingers for each input
.subckt brick7__nand2_1 A B VGND VNB VPB VPWR Y
XMNB Y B M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNA M A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.565 l=0.15
XMPA2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.565 l=0.15
XMPB1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.565 l=0.15
XMPB2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.565 l=0.15
.ends
