// sky130_cq_mv__fill_1: no logic (fill cell); power pins only in the layout
`timescale 1ns/1ps
module sky130_cq_mv__fill_1 ();
endmodule
