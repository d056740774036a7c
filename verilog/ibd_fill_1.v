// One-site filler, no logic.
`timescale 1ns/10ps
`celldefine
module ibd_fill_1 ();
endmodule
`endcelldefine
