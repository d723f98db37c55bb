// Paths through the quaternary pass cells for OpenSTA (written by the project): a quaternary input q
// through nsw (data) and tgsw (data) into qlut2's QA, a select s enabling both switches (tgsw's S_N
// from an inverter), qb into QB, configuration pins from inputs and a tie cell, and qlut2's W into
// the comparator qcmp_i and an inverter.  Timed per corner, each corner's Liberty read alone.
module sta_qpaths (input q, input s, input qb, input c0, input c1, output y);
  wire n1, n2, s_n, w, t, hi;
  sky130_cq_mv__inv_1  u0 (.A(s), .Y(s_n));
  sky130_cq_mv__nsw    u1 (.D(q), .S(s), .Z(n1));
  sky130_cq_mv__tgsw   u2 (.D(n1), .S(s), .S_N(s_n), .Z(n2));
  sky130_cq_mv__tiehi  u3 (.HI(hi));
  sky130_cq_mv__qlut2  u4 (.QA(n2), .QB(qb), .C00(c0), .C01(c1), .C02(c0), .C03(c1), .C10(c1), .C11(c0),
                           .C12(c1), .C13(c0), .C20(c0), .C21(c1), .C22(hi), .C23(c1), .C30(c1), .C31(c0),
                           .C32(c1), .C33(hi), .W(w));
  sky130_cq_mv__qcmp_i u5 (.A(w), .Y(t));
  sky130_cq_mv__inv_1  u6 (.A(t), .Y(y));
endmodule
