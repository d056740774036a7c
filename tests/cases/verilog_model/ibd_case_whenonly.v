// Buffer.
`timescale 1ns/1ps
`celldefine
module ibd_case_whenonly (Y, A);
  output Y;
  input A;

  buf (Y, A);
endmodule
`endcelldefine
