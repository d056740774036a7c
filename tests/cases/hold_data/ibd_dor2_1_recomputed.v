// Domino OR2 model that recomputes Y from A and B while CLK is high.
`timescale 1ns/1ps
module ibd_dor2_1 (Y, A, B, CLK);
  output Y;
  input A, B, CLK;
  wire either;

  or (either, A, B);
  and (Y, either, CLK);
endmodule
