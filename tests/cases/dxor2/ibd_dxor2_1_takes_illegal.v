// Deliberately wrong model of ibd_dxor2_1 for the model tests: it evaluates any rail whose inputs are high, so an illegal pair passes as data.
`timescale 1ns/1ps
module ibd_dxor2_1 (Y, Y_N, A, A_N, B, B_N, CLK);
  output Y, Y_N;
  input A, A_N, B, B_N, CLK;
  reg evaluated, evaluated_n;

  always @(A or A_N or B or B_N or CLK)
    if (CLK !== 1'b1) begin
      evaluated = 1'b0;
      evaluated_n = 1'b0;
    end else begin
      if ((A === 1'b1 && B_N === 1'b1) || (A_N === 1'b1 && B === 1'b1))
        evaluated = 1'b1;
      if ((A === 1'b1 && B === 1'b1) || (A_N === 1'b1 && B_N === 1'b1))
        evaluated_n = 1'b1;
    end

  buf (Y, evaluated);
  buf (Y_N, evaluated_n);
endmodule
