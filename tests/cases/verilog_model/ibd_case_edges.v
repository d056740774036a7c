// Two-input NAND with one-edge arcs.
`timescale 1ns/1ps
`celldefine
module ibd_case_edges (Y, A, B);
  output Y;
  input A, B;

  nand (Y, A, B);
endmodule
`endcelldefine
