// Inverter at four times the unit drive.
`timescale 1ns/1ps
`celldefine
module ibd_inv_4 (Y, A);
  output Y;
  input A;

  not (Y, A);
endmodule
`endcelldefine
