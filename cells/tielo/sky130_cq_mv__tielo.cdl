* sky130_cq_mv__tielo: constant low output LO; pfet holds the nfet gate high (hand-written schematic)
.subckt sky130_cq_mv__tielo LO VGND VNB VPB VPWR
XMN LO hi VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP hi LO VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
.ends
