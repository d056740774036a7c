// Precharge, evaluate on A alone, drop A while CLK is still high, then evaluate on B alone.
`timescale 1ns/1ps
module dor2_hold_data_tb;
  reg A = 1'b0;
  reg B = 1'b0;
  reg CLK = 1'b0;
  wire Y;

  ibd_dor2_1 dut (.Y(Y), .A(A), .B(B), .CLK(CLK));

  initial begin
    #1 $display("precharge Y=%b", Y);

    CLK = 1'b1;
    #1 $display("idle Y=%b", Y);

    A = 1'b1;
    #1 $display("evaluated Y=%b", Y);

    A = 1'b0;
    #1 $display("a_fallen Y=%b", Y);

    CLK = 1'b0;
    #1 $display("precharged Y=%b", Y);

    CLK = 1'b1;
    #1 B = 1'b1;
    #1 $display("b_evaluated Y=%b", Y);
    $finish;
  end
endmodule
