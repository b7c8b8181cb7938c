* brick7__dly2_2: Y = A after a delay set by S1 S0; the first stage drives N through an always-on base leg and
* three thermometer legs, each an A-gated switch at each rail and a limiter next to N, and an output of drive 2
* limiter lengths from char/sizing.py on the extracted cell (reports/brick7__dly2_2_sizing.txt)
.subckt brick7__dly2_2 A S0 S1 VGND VNB VPB VPWR Y
* complements of the code
XS0N S0B S0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS0P S0B S0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
XS1N S1B S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS1P S1B S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
* H and L for the base leg's limiters: L reaches VGND through an nfet gated by F, which a diode-connected pfet
* holds within a threshold of VPWR, and H reaches VPWR through a pfet gated by L, so neither waits on the other
XTE F F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
XTN L F VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTP H L VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
* base leg, always on
XBSN BN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBLN N H BN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=3.42
XBSP BP A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
XBLP N L BP VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.91
* leg 1, on at code 0 only
X1SN N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1LN1 N1B S1B N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.43
X1LN0 N S0B N1B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.43
X1SP P1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
X1LP1 P1B S1 P1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
X1LP0 N S0 P1B VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
* leg 2, on while S1 = 0
X2SN N2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2LN N S1B N2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.54
X2SP P2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
X2LP N S1 P2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.39
* leg 3, unless S1 = S0 = 1: one half on while S0 = 0, the other while S1 = 0
X3ASN N3A A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3ALN N S0B N3A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=2.79
X3ASP P3A A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
X3ALP N S0 P3A VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.74
X3BSN N3B A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3BLN N S1B N3B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=2.79
X3BSP P3B A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
X3BLP N S1 P3B VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.74
* restoring output
XON Y N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
XOP Y N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15 m=4
.ends
