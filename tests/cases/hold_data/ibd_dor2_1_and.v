// Domino OR2 model that holds Y like the real one but evaluates A and B.
`timescale 1ns/1ps
module ibd_dor2_1 (Y, A, B, CLK);
  output Y;
  input A, B, CLK;
  reg evaluated;

  always @(A or B or CLK)
    if (CLK !== 1'b1)
      evaluated = 1'b0;
    else if (A === 1'b1 && B === 1'b1)
      evaluated = 1'b1;

  buf (Y, evaluated);
endmodule
