// One-site filler, no logic; written by ibdomino.verilog from ibdomino_tt_1p20V_25C.lib.
`timescale 1ns/1ps
`celldefine
module ibd_fill_1 ();
endmodule
`endcelldefine
