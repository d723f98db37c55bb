* sky130_cq_mv__inv_1: inverter, Wn 0.75 / Wp 1.4, L 0.5 (hand-written schematic)
.subckt sky130_cq_mv__inv_1 A Y VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
.ends
