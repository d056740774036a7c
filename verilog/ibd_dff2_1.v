// Two D flip-flops on one clock, Q0 and Q1 taking D0 and D1 on the rising edge of CLK; specify delays written by ibdomino.verilog from ibdomino_tt_1p20V_25C.lib.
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

  specify
    (posedge CLK => (Q0 : D0)) = (0.221, 0.160);
    (posedge CLK => (Q1 : D1)) = (0.221, 0.160);
    $setuphold(posedge CLK, posedge D0, 0.086, -0.016);
    $setuphold(posedge CLK, negedge D0, 0.230, -0.180);
    $setuphold(posedge CLK, posedge D1, 0.086, -0.016);
    $setuphold(posedge CLK, negedge D1, 0.230, -0.180);
    $width(posedge CLK, 0.429);
    $width(negedge CLK, 0.393);
  endspecify
endmodule
`endcelldefine
