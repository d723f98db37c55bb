* sky130_cq_mv__tiehi: constant high output HI; nfet holds the pfet gate low (hand-written schematic)
.subckt sky130_cq_mv__tiehi HI VGND VNB VPB VPWR
XMP HI lo VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMN lo HI VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
.ends
