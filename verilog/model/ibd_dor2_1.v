// Footed domino OR2 that evaluates while CLK is high and holds Y high until CLK falls.
`timescale 1ns/1ps
`celldefine
module ibd_dor2_1 (Y, A, B, CLK);
  output Y;
  input A, B, CLK;
  reg evaluated;

  // Y stays high once the dynamic node has discharged, even if A or B falls before CLK does
  always @(A or B or CLK)
    if (CLK !== 1'b1)
      evaluated = 1'b0;
    else if (A === 1'b1 || B === 1'b1)
      evaluated = 1'b1;

  buf (Y, evaluated);
endmodule
`endcelldefine
