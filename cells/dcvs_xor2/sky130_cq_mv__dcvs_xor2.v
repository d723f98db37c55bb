// sky130_cq_mv__dcvs_xor2: DCVS XOR2, X = A ^ B, X_N = !X (A_N, B_N: complement inputs, assumed = ~A, ~B)
`timescale 1ns/1ps
module sky130_cq_mv__dcvs_xor2 (input A, input A_N, input B, input B_N, output X, output X_N);
  assign X   = A ^ B;
  assign X_N = ~(A ^ B);
endmodule
