// Deliberately wrong model of ibd_dxor2_1 for the model tests: it never drives Y_N.
`timescale 1ns/1ps
module ibd_dxor2_1 (Y, Y_N, A, A_N, B, B_N, CLK);
  output Y, Y_N;
  input A, A_N, B, B_N, CLK;

  assign Y = CLK & ((A & B_N) | (A_N & B));
endmodule
