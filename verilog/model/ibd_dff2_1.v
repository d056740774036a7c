// Two D flip-flops on one clock, Q0 and Q1 taking D0 and D1 on the rising edge of CLK.
`timescale 1ns/1ps
`celldefine
module ibd_dff2_1 (Q0, Q1, D0, D1, CLK);
  output Q0, Q1;
  input D0, D1, CLK;
  reg stored0, stored1;

  always @(posedge CLK) begin
    stored0 <= D0;
    stored1 <= D1;
  end

  buf (Q0, stored0);
  buf (Q1, stored1);
endmodule
`endcelldefine
