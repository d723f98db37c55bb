* sky130_cq_mv__tap: well tap: n-well to VPWR, substrate to VGND; no devices (hand-written)
.subckt sky130_cq_mv__tap VGND VPWR
.ends
