// Well tie, no logic; written by ibdomino.verilog from ibdomino_tt_1p20V_25C.lib.
`timescale 1ns/1ps
`celldefine
module ibd_tap_1 ();
endmodule
`endcelldefine
