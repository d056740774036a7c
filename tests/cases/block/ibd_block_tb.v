// Testbench of ibd_block on the cell models: the data pairs run through the launch flops, the pulsed latch, the domino AND2, OR2 and XOR2 and the capture flops.
`timescale 1ns/1ps
module ibd_block_tb;
  reg clk = 1'b0;
  reg a = 1'b0, b = 1'b1, d0 = 1'b0, d1 = 1'b0, p = 1'b0;
  wire y_chain, y_and, y_nand, y_or, y_nor, y_xor, y_xnor;
  wire [3:0] y_fo;
  integer cycle;

  ibd_block dut (.a(a), .b(b), .clk(clk), .d0(d0), .d1(d1), .p(p), .y_chain(y_chain), .y_fo(y_fo),
                 .y_and(y_and), .y_nand(y_nand), .y_or(y_or), .y_nor(y_nor), .y_xor(y_xor), .y_xnor(y_xnor));

  always #5 clk = ~clk;

  // PULSE: 1 ns high, 1 ns after each rising clk, while the domino gates precharge
  always @(posedge clk) begin
    #1 p = 1'b1;
    #1 p = 1'b0;
  end

  // STIMULUS: a new pair after every falling edge, so that each is stable at the next rising edge
  initial begin
    for (cycle = 0; cycle < 10; cycle = cycle + 1) begin
      @(negedge clk);
      {d1, d0} = (cycle * 3 + 1) % 4;
      a = cycle % 2;
    end
    @(posedge clk);
    #3 $finish(0);
  end

  // SAMPLES: the pair taken at each rising edge, and the outputs 2 ns later
  always @(posedge clk) begin
    $write("edge d0=%b d1=%b", d0, d1);
    #2 $display(" y_and=%b y_nand=%b y_or=%b y_nor=%b y_xor=%b y_xnor=%b y_chain=%b a=%b y_fo=%b", y_and, y_nand,
                y_or, y_nor, y_xor, y_xnor, y_chain, a, y_fo);
  end
endmodule
