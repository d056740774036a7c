// Dual-rail domino XOR2 that evaluates while CLK is high and holds each rail high until CLK falls; specify delays written by ibdomino.verilog from ibdomino_tt_1p20V_25C.lib.
`timescale 1ns/1ps
`celldefine
module ibd_dxor2_1 (Y, Y_N, A, A_N, B, B_N, CLK);
  output Y, Y_N;
  input A, A_N, B, B_N, CLK;
  reg evaluated, evaluated_n;
  reg illegal = 1'b0;                   // both rails of a pair were high since CLK rose

  // Each rail stays high once its dynamic node has discharged, even if its inputs fall before CLK does.
  // Both rails of a pair high is no data and may discharge both nodes, so both rails are x until CLK falls.
  always @(A or A_N or B or B_N or CLK)
    if (CLK !== 1'b1) begin
      evaluated = 1'b0;
      evaluated_n = 1'b0;
      illegal = 1'b0;
    end else if (illegal || (A === 1'b1 && A_N === 1'b1) || (B === 1'b1 && B_N === 1'b1)) begin
      illegal = 1'b1;
      evaluated = 1'bx;
      evaluated_n = 1'bx;
    end else begin
      if ((A === 1'b1 && B_N === 1'b1) || (A_N === 1'b1 && B === 1'b1))
        evaluated = 1'b1;
      if ((A === 1'b1 && B === 1'b1) || (A_N === 1'b1 && B_N === 1'b1))
        evaluated_n = 1'b1;
    end

  buf (Y, evaluated);
  buf (Y_N, evaluated_n);

  specify
    (CLK => Y) = (0.156, 0.187);
    (posedge A => (Y +: A)) = 0.131;
    (posedge A_N => (Y +: A_N)) = 0.130;
    (posedge B => (Y +: B)) = 0.144;
    (posedge B_N => (Y +: B_N)) = 0.145;
    (CLK => Y_N) = (0.155, 0.187);
    (posedge A => (Y_N +: A)) = 0.131;
    (posedge A_N => (Y_N +: A_N)) = 0.131;
    (posedge B => (Y_N +: B)) = 0.145;
    (posedge B_N => (Y_N +: B_N)) = 0.144;
    $setuphold(posedge CLK, negedge A, -0.200, 0.213);
    $setuphold(negedge CLK, posedge A, 0.189, -0.141);
    $setuphold(posedge CLK, negedge A_N, -0.199, 0.212);
    $setuphold(negedge CLK, posedge A_N, 0.189, -0.141);
    $setuphold(posedge CLK, negedge B, -0.183, 0.195);
    $setuphold(negedge CLK, posedge B, 0.200, -0.158);
    $setuphold(posedge CLK, negedge B_N, -0.185, 0.197);
    $setuphold(negedge CLK, posedge B_N, 0.199, -0.157);
    $width(posedge CLK, 0.503);
    $width(negedge CLK, 0.627);
  endspecify
endmodule
`endcelldefine
