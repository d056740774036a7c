// Deliberately wrong model of ibd_dxor2_1 for the model tests: it recomputes its rails while CLK is high, so a rail drops when an input falls.
`timescale 1ns/1ps
module ibd_dxor2_1 (Y, Y_N, A, A_N, B, B_N, CLK);
  output Y, Y_N;
  input A, A_N, B, B_N, CLK;

  assign Y = CLK & ((A & B_N) | (A_N & B));
  assign Y_N = CLK & ((A & B) | (A_N & B_N));
endmodule
