// sky130_cq_mv__inv_1: Y = !A
`timescale 1ns/1ps
module sky130_cq_mv__inv_1 (input A, output Y);
  assign Y = ~A;
endmodule
