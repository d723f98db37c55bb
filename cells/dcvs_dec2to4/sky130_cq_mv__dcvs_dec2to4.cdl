* sky130_cq_mv__dcvs_dec2to4: DCVS 2-to-4 decoder, Yk = ({A1,A0} == k) one-hot, Yk_N = !Yk (hand-written schematic)
* Structure: four DCVS AND gates of the literals, one per output (no shared tree: a shared A1 level
* would save 2 of 40 devices but needs extra contacted nodes and cross-routing). Gate k: Fk_N low on
* lit1.lit0 (series, shared diffusion), Fk low on !lit1 + !lit0 (parallel fingers); tree nfets W 0.75 L 0.5.
* Cross-coupled pfets W 0.42 L 1.0 (weak, so the nfet trees always win).
* Outputs buffered: Yk = inv(Fk_N), Yk_N = inv(Fk) (Wn 0.75 / Wp 1.4, L 0.5). The weak cross-coupled
* pfets cannot charge an output load fast; the inverters give full drive, keep the load off the
* regenerating nodes, and each internal node sees the same load (one inverter + one pfet gate).
* Inputs are bussed across the four gates on met1 inside the cell; pins are li1.
.subckt sky130_cq_mv__dcvs_dec2to4 A1 A1_N A0 A0_N Y0 Y1 Y2 Y3 Y0_N Y1_N Y2_N Y3_N VGND VNB VPB VPWR
* Y0: lit1 = A1_N, lit0 = A0_N
XM11 F0_N A0_N s0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XM12 s0 A1_N VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XM13 F0 A1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XM14 F0 A0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XM15 F0_N F0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0
XM16 F0 F0_N VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0
XM17 Y0 F0_N VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XM18 Y0 F0_N VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XM19 Y0_N F0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XM20 Y0_N F0 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
* Y1: lit1 = A1_N, lit0 = A0
XM22 F1_N A0 s1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XM23 s1 A1_N VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XM24 F1 A1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XM25 F1 A0_N VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XM26 F1_N F1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0
XM27 F1 F1_N VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0
XM28 Y1 F1_N VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XM29 Y1 F1_N VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XM30 Y1_N F1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XM31 Y1_N F1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
* Y2: lit1 = A1, lit0 = A0_N
XM33 F2_N A0_N s2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XM34 s2 A1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XM35 F2 A1_N VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XM36 F2 A0 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XM37 F2_N F2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0
XM38 F2 F2_N VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0
XM39 Y2 F2_N VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XM40 Y2 F2_N VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XM41 Y2_N F2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XM42 Y2_N F2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
* Y3: lit1 = A1, lit0 = A0
XM44 F3_N A0 s3 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XM45 s3 A1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XM46 F3 A1_N VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XM47 F3 A0_N VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XM48 F3_N F3 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0
XM49 F3 F3_N VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0
XM50 Y3 F3_N VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XM51 Y3 F3_N VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XM52 Y3_N F3 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XM53 Y3_N F3 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
.ends
