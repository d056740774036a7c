// Pulsed latch, Q following D while P is high and holding while P is low.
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
endmodule
`endcelldefine
