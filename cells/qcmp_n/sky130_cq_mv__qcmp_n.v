// sky130_cq_mv__qcmp_n: quaternary comparator, Y = 1 when A is above ~0.55 V (non-inverting)
// A is a quaternary wire modelled as a 2-bit level code: 0..3 = 0, 1.1, 2.2, 3.3 V.
`timescale 1ns/1ps
module sky130_cq_mv__qcmp_n (input [1:0] A, output Y);
  assign Y = (A >= 2'd1);
endmodule
