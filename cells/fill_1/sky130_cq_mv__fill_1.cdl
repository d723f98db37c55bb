* sky130_cq_mv__fill_1: filler: rails and wells only; no devices (hand-written)
.subckt sky130_cq_mv__fill_1 VGND VNB VPB VPWR
.ends
