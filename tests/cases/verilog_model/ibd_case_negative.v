// Buffer with a negative fall delay.
`timescale 1ns/1ps
`celldefine
module ibd_case_negative (Y, A);
  output Y;
  input A;

  buf (Y, A);
endmodule
`endcelldefine
