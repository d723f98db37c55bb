* sky130_cq_mv__qcmp_p: quaternary comparator Y = (A > ~2.75 V) (hand-written schematic).
* Stage 1's ground is lifted to y2 (~1.8 V) by a pfet diode (MD1) that a constant bias current from
* the long pfet MB (~4 uA) keeps in strong conduction: y2 then absorbs the charge stage 1 dumps on
* each rising edge within nanoseconds. Without MB the diode carries only leakage and y2 remembers
* past edges for microseconds (reports/sizing/speed.md).
.subckt sky130_cq_mv__qcmp_p A Y VGND VNB VPB VPWR
XMB y2 VGND VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=3.5
XMD1 VGND VGND y2 VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMN1 s A y2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.72 l=1.0
XMP1 s A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.8
XMP2 Y s VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5
XMN2 Y s VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4.0
.ends
