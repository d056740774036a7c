// Buffer without the port B that its Liberty arc names.
`timescale 1ns/1ps
`celldefine
module ibd_case_noport (Y, A);
  output Y;
  input A;

  buf (Y, A);
endmodule
`endcelldefine
