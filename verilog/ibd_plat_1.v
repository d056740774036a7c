// Pulsed latch, Q following D while P is high and holding while P is low; specify delays written by ibdomino.verilog from ibdomino_tt_1p20V_25C.lib.
`timescale 1ns/1ps
`celldefine
module ibd_plat_1 (Q, D, P);
  output Q;
  input D, P;
  reg stored;

  always @(D or P)
    if (P)
      stored <= D;

  buf (Q, stored);

  specify
    (D => Q) = (0.121, 0.138);
    (posedge P => (Q : D)) = (0.107, 0.164);
    $setuphold(negedge P, posedge D, 0.211, -0.156);
    $setuphold(negedge P, negedge D, 0.117, -0.066);
    $width(posedge P, 0.436);
  endspecify
endmodule
`endcelldefine
