* brick7__dly2_1: Y = A after a delay set by S1 S0, a starved first stage of three legs and an output of drive 1
* sizes from reports/brick7__dly2_1_sizing.txt
.subckt brick7__dly2_1 A S0 S1 VGND VNB VPB VPWR Y
* complements of the code
XS0N S0B S0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS0P S0B S0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
XS1N S1B S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS1P S1B S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
* base leg, always on, long channels
XBN N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=2
XBP N A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.9
* S0 leg, on when S0 = 0
XA0N N A M0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XE0N M0 S0B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XA0P N A K0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
XE0P K0 S0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
* S1 leg, two copies of the S0 leg, on when S1 = 0
XA1N N A M1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XE1N M1 S1B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XA2N N A M2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XE2N M2 S1B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XA1P N A K1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
XE1P K1 S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
XA2P N A K2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
XE2P K2 S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
* restoring output
XON Y N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XOP Y N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 m=2
.ends
