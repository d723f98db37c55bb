// sky130_cq_mv__inv_4: Y = !A (4 fingers)
`timescale 1ns/1ps
module sky130_cq_mv__inv_4 (input A, output Y);
  assign Y = ~A;
endmodule
