// Deliberately wrong model of ibd_dff2_1 for the block test: both bits are taken on the falling edge of CLK.
`timescale 1ns/1ps
module ibd_dff2_1 (Q0, Q1, D0, D1, CLK);
  output Q0, Q1;
  input D0, D1, CLK;
  reg stored0, stored1;

  always @(negedge CLK) begin
    stored0 <= D0;
    stored1 <= D1;
  end

  buf (Q0, stored0);
  buf (Q1, stored1);
endmodule
