// Deliberately wrong model of ibd_dxor2_1 for the model tests: its body is cut short.
`timescale 1ns/1ps
module ibd_dxor2_1 (Y, Y_N, A, A_N, B, B_N, CLK);
  output Y, Y_N;
  input A, A_N, B, B_N, CLK;
  reg evaluated, evaluated_n;

  always @(A or A_N or B or B_N or CLK)
    if (CLK !== 1'b1) begin
