// sky130_cq_mv__tap: no logic (tap cell); power pins only in the layout
`timescale 1ns/1ps
module sky130_cq_mv__tap ();
endmodule
