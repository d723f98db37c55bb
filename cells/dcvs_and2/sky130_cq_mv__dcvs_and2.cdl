* sky130_cq_mv__dcvs_and2: DCVS AND2, X = A & B, X_N = !X (hand-written schematic)
* Tree: F_N pulled low by A.B (series, shared diffusion); F pulled low by A_N + B_N (parallel fingers).
* Cross-coupled pfets W 0.42 L 1.0 (weak, so the nfet trees W 0.75 L 0.5 always win); nfets W 0.75 L 0.5.
* Outputs buffered: X = inv(F_N), X_N = inv(F) (Wn 0.75 / Wp 1.4, L 0.5). The weak cross-coupled
* pfets cannot charge an output load fast; the inverters give full drive, keep the load off the
* regenerating nodes, and each internal node sees the same load (one inverter + one pfet gate).
.subckt sky130_cq_mv__dcvs_and2 A A_N B B_N X X_N VGND VNB VPB VPWR
XMN1 F_N A s VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN2 s B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN3 F B_N VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN4 F A_N VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1 F_N F VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0
XMP2 F F_N VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0
XMN5 X F_N VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP5 X F_N VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMN6 X_N F VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP6 X_N F VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
.ends
