* sky130_cq_mv__nand2_1: Y = !(A & B); series nfets Wn 0.75, parallel pfets Wp 1.4, L 0.5 (hand-written schematic)
.subckt sky130_cq_mv__nand2_1 A B Y VGND VNB VPB VPWR
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN2 Y B n1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
.ends
