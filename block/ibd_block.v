// Test block of the ibdomino row cells: an inverter chain, a node at fanout four, and a domino AND2, OR2 and dual-rail XOR2 between flip-flop pairs, the AND2's A through a pulsed latch.
module ibd_block (
    input  wire       a,
    input  wire       b,
    input  wire       clk,
    input  wire       d0,
    input  wire       d1,
    input  wire       p,
    output wire       y_chain,
    output wire [3:0] y_fo,
    output wire       y_and,
    output wire       y_nand,
    output wire       y_or,
    output wire       y_nor,
    output wire       y_xor,
    output wire       y_xnor
);
    wire c1, c2, c3, n_fo, clk_n, q0, q1, q0_held, and_y, and_n, or_y, or_n;
    wire q0_n, q1_n, xa, xa_n, xb, xb_n, xor_y, xor_n;

    // CHAIN
    ibd_inv_4 u_chain0 (.A(a),  .Y(c1));
    ibd_inv_4 u_chain1 (.A(c1), .Y(c2));
    ibd_inv_4 u_chain2 (.A(c2), .Y(c3));
    ibd_inv_4 u_chain3 (.A(c3), .Y(y_chain));

    // FANOUT OF FOUR
    ibd_inv_4 u_fo_drv (.A(b),    .Y(n_fo));
    ibd_inv_4 u_fo_ld0 (.A(n_fo), .Y(y_fo[0]));
    ibd_inv_4 u_fo_ld1 (.A(n_fo), .Y(y_fo[1]));
    ibd_inv_4 u_fo_ld2 (.A(n_fo), .Y(y_fo[2]));
    ibd_inv_4 u_fo_ld3 (.A(n_fo), .Y(y_fo[3]));

    // LAUNCH, while the AND2 and OR2 precharge
    ibd_dff2_1  u_launch  (.D0(d0), .D1(d1), .CLK(clk), .Q0(q0), .Q1(q1));

    // PULSED LATCH on q0, its pulse p ending before clk falls, so that the AND2 sees a stable A
    ibd_plat_1  u_plat    (.D(q0), .P(p), .Q(q0_held));

    // DOMINO AND2, evaluating while clk is low
    ibd_inv_4   u_clk_inv (.A(clk), .Y(clk_n));
    ibd_dand2_1 u_and     (.A(q0_held), .B(q1), .CLK(clk_n), .Y(and_y));
    ibd_inv_4   u_and_inv (.A(and_y), .Y(and_n));

    // DOMINO OR2 on the same inputs and clock
    ibd_dor2_1  u_or      (.A(q0), .B(q1), .CLK(clk_n), .Y(or_y));
    ibd_inv_4   u_or_inv  (.A(or_y), .Y(or_n));

    // DUAL RAILS of q0 and q1, each a domino AND2 with both inputs on one net, so that they only rise
    // while clk_n is high
    ibd_inv_4   u_q0_inv  (.A(q0), .Y(q0_n));
    ibd_inv_4   u_q1_inv  (.A(q1), .Y(q1_n));
    ibd_dand2_1 u_rail_a  (.A(q0),   .B(q0),   .CLK(clk_n), .Y(xa));
    ibd_dand2_1 u_rail_an (.A(q0_n), .B(q0_n), .CLK(clk_n), .Y(xa_n));
    ibd_dand2_1 u_rail_b  (.A(q1),   .B(q1),   .CLK(clk_n), .Y(xb));
    ibd_dand2_1 u_rail_bn (.A(q1_n), .B(q1_n), .CLK(clk_n), .Y(xb_n));

    // DUAL-RAIL XOR2 after them on the same clock
    ibd_dxor2_1 u_xor     (.A(xa), .A_N(xa_n), .B(xb), .B_N(xb_n), .CLK(clk_n), .Y(xor_y), .Y_N(xor_n));

    // CAPTURE at the end of evaluation, both polarities
    ibd_dff2_1  u_capture (.D0(and_y), .D1(and_n), .CLK(clk), .Q0(y_and), .Q1(y_nand));
    ibd_dff2_1  u_capture_or (.D0(or_y), .D1(or_n), .CLK(clk), .Q0(y_or), .Q1(y_nor));
    ibd_dff2_1  u_capture_xor (.D0(xor_y), .D1(xor_n), .CLK(clk), .Q0(y_xor), .Q1(y_xnor));
endmodule
