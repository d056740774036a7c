// Footed domino OR2 that evaluates while CLK is high and holds Y high until CLK falls; specify delays written by ibdomino.verilog from ibdomino_tt_1p20V_25C.lib.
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

  specify
    (CLK => Y) = (0.131, 0.201);
    (posedge A => (Y +: A)) = 0.124;
    (posedge B => (Y +: B)) = 0.123;
    $setuphold(posedge CLK, negedge A, -0.163, 0.175);
    $setuphold(negedge CLK, posedge A, 0.182, -0.140);
    $setuphold(posedge CLK, negedge B, -0.163, 0.176);
    $setuphold(negedge CLK, posedge B, 0.181, -0.140);
    $width(posedge CLK, 0.483);
    $width(negedge CLK, 0.625);
  endspecify
endmodule
`endcelldefine
