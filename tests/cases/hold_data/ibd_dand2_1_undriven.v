// Domino AND2 model that never drives Y.
`timescale 1ns/1ps
module ibd_dand2_1 (Y, A, B, CLK);
  output Y;
  input A, B, CLK;
endmodule
