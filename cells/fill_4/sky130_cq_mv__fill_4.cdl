* sky130_cq_mv__fill_4: filler: rails and wells only; no devices (hand-written)
.subckt sky130_cq_mv__fill_4 VGND VNB VPB VPWR
.ends
