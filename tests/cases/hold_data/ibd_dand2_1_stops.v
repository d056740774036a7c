// Domino AND2 model that ends the simulation before A falls.
`timescale 1ns/1ps
module ibd_dand2_1 (Y, A, B, CLK);
  output Y;
  input A, B, CLK;

  and (Y, A, B, CLK);

  initial #3.5 $finish;
endmodule
