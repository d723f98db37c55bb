// sky130_cq_mv__tiehi: HI = 1
`timescale 1ns/1ps
module sky130_cq_mv__tiehi (output HI);
  assign HI = 1'b1;
endmodule
