// Two-input NAND.
`timescale 1ns/1ps
`celldefine
module ibd_case_nonunate (Y, A, B);
  output Y;
  input A, B;

  nand (Y, A, B);
endmodule
`endcelldefine
