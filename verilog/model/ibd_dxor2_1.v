// Dual-rail domino XOR2 that evaluates while CLK is high and holds each rail high until CLK falls.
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
endmodule
`endcelldefine
