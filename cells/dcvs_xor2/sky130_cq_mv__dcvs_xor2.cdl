* sky130_cq_mv__dcvs_xor2: DCVS XOR2, X = A ^ B, X_N = !X (hand-written schematic)
* Classic shared DCVS xor tree: bottom level B (node m1) and B_N (node m0) to VGND; top level four
* devices make the four series pairs: F_N low on A.B_N (A on m0) or A_N.B (A_N on m1);
* F low on A.B (A on m1) or A_N.B_N (A_N on m0). 6 tree nfets W 0.75 L 0.5.
* Cross-coupled pfets W 0.42 L 1.0 (weak, so the nfet trees always win).
* Outputs buffered: X = inv(F_N), X_N = inv(F) (Wn 0.75 / Wp 1.4, L 0.5). The weak cross-coupled
* pfets cannot charge an output load fast; the inverters give full drive, keep the load off the
* regenerating nodes, and each internal node sees the same load (one inverter + one pfet gate).
.subckt sky130_cq_mv__dcvs_xor2 A A_N B B_N X X_N VGND VNB VPB VPWR
XMN1 m1 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN2 m0 B_N VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN3 F_N A m0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN4 F_N A_N m1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN5 F A m1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN6 F A_N m0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1 F_N F VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0
XMP2 F F_N VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0
XMN7 X F_N VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP7 X F_N VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMN8 X_N F VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP8 X_N F VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
.ends
