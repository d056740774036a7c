// Well tie, no logic.
`timescale 1ns/1ps
`celldefine
module ibd_tap_1 ();
endmodule
`endcelldefine
