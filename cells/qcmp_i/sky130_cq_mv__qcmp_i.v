// sky130_cq_mv__qcmp_i: quaternary comparator, Y = 1 when A is above ~1.65 V (non-inverting)
// A is a quaternary wire modelled as a 2-bit level code: 0..3 = 0, 1.1, 2.2, 3.3 V.
`timescale 1ns/1ps
module sky130_cq_mv__qcmp_i (input [1:0] A, output Y);
  assign Y = (A >= 2'd2);
endmodule
