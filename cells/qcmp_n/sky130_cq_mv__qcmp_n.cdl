* sky130_cq_mv__qcmp_n: quaternary comparator Y = (A > ~0.55 V) (hand-written schematic).
* Stage 1's supply is lowered to x2 (~1.75 V) by an nfet diode (MD1) that a constant bias current
* through the pfet MB (~2 uA, gate and drain on VGND) keeps in strong conduction: x2 then supplies
* the charge stage 1 takes on each falling edge within nanoseconds. Without MB the diode carries
* only leakage and x2 remembers past edges for microseconds (reports/sizing/speed.md).
.subckt sky130_cq_mv__qcmp_n A Y VGND VNB VPB VPWR
XMD1 VPWR VPWR x2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.0
XMB VGND VGND x2 VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.47 l=0.75
XMP1 s A x2 VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.47 l=1.0
XMN1 s A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.72 l=1.0
XMP2 Y s VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2.0
XMN2 Y s VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.72 l=0.5
.ends
