// A small netlist using every row cell with logic, for OpenSTA (written by the project).
module sta_rowcells (input a, input b, output y, output z, output hi, output lo);
  wire n1, n2, n3, n4;
  sky130_cq_mv__inv_1   u1 (.A(a), .Y(n1));
  sky130_cq_mv__inv_4   u2 (.A(n1), .Y(n2));
  sky130_cq_mv__buf_2   u3 (.A(n2), .X(n3));
  sky130_cq_mv__nand2_1 u4 (.A(n3), .B(b), .Y(n4));
  sky130_cq_mv__nor2_1  u5 (.A(n4), .B(b), .Y(y));
  sky130_cq_mv__inv_1   u6 (.A(n4), .Y(z));
  sky130_cq_mv__tiehi   u7 (.HI(hi));
  sky130_cq_mv__tielo   u8 (.LO(lo));
endmodule
