// qhalfadd: quaternary half adder (issue 7). Hand-written netlist of sky130_cq_mv cells.
// sum: qlut2 configured as S = (QA + QB) mod 4; carry: qlut2 configured as CO = 1 (1.1 V) when
// QA + QB >= 4, else 0. Configuration levels: 0 V from tielo cells, 3.3 V from a tiehi cell;
// 1.1 V and 2.2 V cannot come from tie cells: they are the block pins L1 (1.1 V) and L2 (2.2 V),
// supplied from outside (reference levels, static: each drives only tgsw source/drain nodes).
// The binary row cells (inv_1, inv_4, buf_2) form a 3.3 V buffer chain T -> TO beside the adder.
// Taps and fillers are not listed: tapcell and filler_placement add them.
module qhalfadd (input QA, input QB, input L1, input L2, input T, output S, output CO, output TO);
  wire hi, lo_s, lo_c, t1, t2;
  sky130_cq_mv__tiehi  tie_hi   (.HI(hi));
  sky130_cq_mv__tielo  tie_lo_s (.LO(lo_s));
  sky130_cq_mv__tielo  tie_lo_c (.LO(lo_c));
  sky130_cq_mv__qlut2  lut_sum   (.QA(QA), .QB(QB),
      .C00(lo_s), .C01(L1), .C02(L2), .C03(hi), .C10(L1), .C11(L2), .C12(hi), .C13(lo_s), .C20(L2), .C21(hi), .C22(lo_s), .C23(L1), .C30(hi), .C31(lo_s), .C32(L1), .C33(L2),
      .W(S));
  sky130_cq_mv__qlut2  lut_carry (.QA(QA), .QB(QB),
      .C00(lo_c), .C01(lo_c), .C02(lo_c), .C03(lo_c), .C10(lo_c), .C11(lo_c), .C12(lo_c), .C13(L1), .C20(lo_c), .C21(lo_c), .C22(L1), .C23(L1), .C30(lo_c), .C31(L1), .C32(L1), .C33(L1),
      .W(CO));
  sky130_cq_mv__inv_1  chain_0 (.A(T), .Y(t1));
  sky130_cq_mv__inv_4  chain_1 (.A(t1), .Y(t2));
  sky130_cq_mv__buf_2  chain_2 (.A(t2), .X(TO));  // TO = T
endmodule
