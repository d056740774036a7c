// One-site filler, no logic.
`timescale 1ns/1ps
`celldefine
module ibd_fill_1 ();
endmodule
`endcelldefine
