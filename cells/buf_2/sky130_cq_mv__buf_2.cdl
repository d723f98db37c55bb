* sky130_cq_mv__buf_2: buffer X = A; stage 1 Wn 0.75 / Wp 1.4, stage 2 two fingers of 0.75 / 1.4, L 0.5 (hand-written schematic)
.subckt sky130_cq_mv__buf_2 A X VGND VNB VPB VPWR
XMN1 n A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1 n A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMN2 X n VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN3 X n VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP2 X n VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMP3 X n VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
.ends
