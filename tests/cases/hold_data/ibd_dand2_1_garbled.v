// Domino AND2 model with its body cut short.
`timescale 1ns/1ps
module ibd_dand2_1 (Y, A, B, CLK);
  output Y;
  input A, B, CLK;
  reg evaluated;

  always @(A or B or CLK)
    if (CLK !== 1'b1)
