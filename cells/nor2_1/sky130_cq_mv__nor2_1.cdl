* sky130_cq_mv__nor2_1: Y = !(A | B); parallel nfets Wn 0.75, series pfets Wp 1.4, L 0.5 (hand-written schematic)
.subckt sky130_cq_mv__nor2_1 A B Y VGND VNB VPB VPWR
XMN1 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN2 Y B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1 p1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMP2 Y B p1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
.ends
