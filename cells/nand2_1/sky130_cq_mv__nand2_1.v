// sky130_cq_mv__nand2_1: Y = ~(A & B)
`timescale 1ns/1ps
module sky130_cq_mv__nand2_1 (input A, input B, output Y);
  assign Y = ~(A & B);
endmodule
