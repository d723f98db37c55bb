* Damaged copy / earlier design for the comparator studies (reports/sizing/speed.md): qcmp_n before
* its bias current, its supply lowered by two nfet diodes that carry only leakage.
.subckt sky130_cq_mv__qcmp_n A Y VGND VNB VPB VPWR
XMD1 VPWR VPWR x1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMD2 x1 x1 x2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP1 s A x2 VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMN1 s A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.0
XMP2 Y s VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2.0
XMN2 Y s VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends
