// Buffer whose module is never closed.
`timescale 1ns/1ps
`celldefine
module ibd_case_noend (Y, A);
  output Y;
  input A;

  buf (Y, A);
`endcelldefine
