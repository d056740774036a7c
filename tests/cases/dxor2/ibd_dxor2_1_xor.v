// Deliberately wrong model of ibd_dxor2_1 for the model tests: it is written as A ^ B on the true rails, which evaluates with both rails of a pair low.
`timescale 1ns/1ps
module ibd_dxor2_1 (Y, Y_N, A, A_N, B, B_N, CLK);
  output Y, Y_N;
  input A, A_N, B, B_N, CLK;
  reg evaluated, evaluated_n;

  always @(A or A_N or B or B_N or CLK)
    if (CLK !== 1'b1) begin
      evaluated = 1'b0;
      evaluated_n = 1'b0;
    end else if ((A ^ B) === 1'b1)
      evaluated = 1'b1;
    else if ((A ^ B) === 1'b0)
      evaluated_n = 1'b1;

  buf (Y, evaluated);
  buf (Y_N, evaluated_n);
endmodule
