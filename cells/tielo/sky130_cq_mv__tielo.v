// sky130_cq_mv__tielo: LO = 0
`timescale 1ns/1ps
module sky130_cq_mv__tielo (output LO);
  assign LO = 1'b0;
endmodule
