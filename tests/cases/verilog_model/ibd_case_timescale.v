// Buffer in a 10 ps time precision.
`timescale 1ns/10ps
`celldefine
module ibd_case_timescale (Y, A);
  output Y;
  input A;

  buf (Y, A);
endmodule
`endcelldefine
