// Footed domino AND2 that evaluates while CLK is high and holds Y high until CLK falls; specify delays written by ibdomino.verilog from ibdomino_tt_1p20V_25C.lib.
`timescale 1ns/1ps
`celldefine
module ibd_dand2_1 (Y, A, B, CLK);
  output Y;
  input A, B, CLK;
  reg evaluated;

  // Y stays high once the dynamic node has discharged, even if A or B falls before CLK does
  always @(A or B or CLK)
    if (CLK !== 1'b1)
      evaluated = 1'b0;
    else if (A === 1'b1 && B === 1'b1)
      evaluated = 1'b1;

  buf (Y, evaluated);

  specify
    (CLK => Y) = (0.150, 0.215);
    (posedge A => (Y +: A)) = 0.139;
    (posedge B => (Y +: B)) = 0.145;
    $setuphold(posedge CLK, negedge A, -0.179, 0.191);
    $setuphold(negedge CLK, posedge A, 0.194, -0.145);
    $setuphold(posedge CLK, negedge B, -0.166, 0.179);
    $setuphold(negedge CLK, posedge B, 0.195, -0.151);
    $width(posedge CLK, 0.487);
    $width(negedge CLK, 0.676);
  endspecify
endmodule
`endcelldefine
