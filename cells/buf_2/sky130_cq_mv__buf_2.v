// sky130_cq_mv__buf_2: X = A (two inverting stages)
`timescale 1ns/1ps
module sky130_cq_mv__buf_2 (input A, output X);
  assign X = A;
endmodule
