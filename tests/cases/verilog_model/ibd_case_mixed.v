// Two-input NAND.
`timescale 1ns/1ps
`celldefine
module ibd_case_mixed (Y, A, B);
  output Y;
  input A, B;

  nand (Y, A, B);
endmodule
`endcelldefine
