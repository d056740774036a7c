// Domino AND2 model that recomputes Y from A and B while CLK is high.
`timescale 1ns/1ps
module ibd_dand2_1 (Y, A, B, CLK);
  output Y;
  input A, B, CLK;

  and (Y, A, B, CLK);
endmodule
