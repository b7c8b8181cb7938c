* brick7__dff_1: rising-edge D flip-flop, master-slave with transmission gates, CLK used directly beside its inverse CKB
.subckt brick7__dff_1 CLK D Q VGND VNB VPB VPWR
* clock inverter, two fingers
XCN CKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
XCP CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15 m=2
* master: open while CLK is low, held by a clocked inverter from MB while CLK is high
XTMN D CKB M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTMP D CLK M VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
XMN MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
XFMN1 M MB FMN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFMN2 FMN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFMP1 M CKB FMP VPB sky130_fd_pr__pfet_01v8_hvt w=0.43 l=0.15
XFMP2 FMP MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.43 l=0.15
* slave: open while CLK is high, held by a clocked inverter from Q while CLK is low
XTSN MB CLK S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTSP MB CKB S VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
XFSN1 S CKB FSN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFSN2 FSN Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFSP1 S CLK FSP VPB sky130_fd_pr__pfet_01v8_hvt w=0.43 l=0.15
XFSP2 FSP Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.43 l=0.15
* output
XON Q S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.16
XOP Q S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.895 l=0.15
.ends
