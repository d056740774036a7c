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
    (CLK => Y) = (0.162, 0.167);
    (posedge A => (Y +: A)) = 0.137;
    (posedge A_N => (Y +: A_N)) = 0.136;
    (posedge B => (Y +: B)) = 0.150;
    (posedge B_N => (Y +: B_N)) = 0.151;
    (CLK => Y_N) = (0.161, 0.166);
    (posedge A => (Y_N +: A)) = 0.138;
    (posedge A_N => (Y_N +: A_N)) = 0.137;
    (posedge B => (Y_N +: B)) = 0.152;
    (posedge B_N => (Y_N +: B_N)) = 0.150;
    $setuphold(posedge CLK, negedge A, -0.202, 0.216);
    $setuphold(negedge CLK, posedge A, 0.196, -0.144);
    $setuphold(posedge CLK, negedge A_N, -0.201, 0.215);
    $setuphold(negedge CLK, posedge A_N, 0.196, -0.144);
    $setuphold(posedge CLK, negedge B, -0.185, 0.198);
    $setuphold(negedge CLK, posedge B, 0.206, -0.160);
    $setuphold(posedge CLK, negedge B_N, -0.187, 0.199);
    $setuphold(negedge CLK, posedge B_N, 0.205, -0.159);
    $width(posedge CLK, 0.515);
    $width(negedge CLK, 0.565);
  endspecify
endmodule
`endcelldefine
