// Inverter at four times the unit drive; specify delays written by ibdomino.verilog from ibdomino_tt_1p20V_25C.lib.
`timescale 1ns/1ps
`celldefine
module ibd_inv_4 (Y, A);
  output Y;
  input A;

  not (Y, A);

  specify
    (A => Y) = (0.069, 0.060);
  endspecify
endmodule
`endcelldefine
