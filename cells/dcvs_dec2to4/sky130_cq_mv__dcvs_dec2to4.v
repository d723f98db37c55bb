// sky130_cq_mv__dcvs_dec2to4: 2-to-4 decoder, Yk = ({A1,A0} == k), Yk_N = !Yk
// (A1_N, A0_N: complement inputs, assumed = ~A1, ~A0; A1 is the MSB)
`timescale 1ns/1ps
module sky130_cq_mv__dcvs_dec2to4 (input A1, input A1_N, input A0, input A0_N,
    output Y0, output Y1, output Y2, output Y3, output Y0_N, output Y1_N, output Y2_N, output Y3_N);
  assign Y0 = ~A1 & ~A0;
  assign Y1 = ~A1 &  A0;
  assign Y2 =  A1 & ~A0;
  assign Y3 =  A1 &  A0;
  assign Y0_N = ~Y0;
  assign Y1_N = ~Y1;
  assign Y2_N = ~Y2;
  assign Y3_N = ~Y3;
endmodule
