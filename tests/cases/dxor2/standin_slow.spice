* Stand-in cells for the dxor2 bench, with each XOR2 rail a single RC of standin_tau

.subckt ibd_inv_4 A Y VDD VSS
B1 ideal VSS V = v(VDD,VSS) / 2 * (1 - tanh(20 * (v(A,VSS) - v(VDD,VSS) / 2)))
R1 ideal Y 1k
C1 Y VSS 40f
.ends ibd_inv_4

* The clock switches at its 50 % point within 2 ps, so an evaluated rail falls from VDD as
* VDD * exp(-t / standin_tau) from there and crosses a level V at standin_tau * ln(VDD / V).
.subckt ibd_dxor2_1 A A_N B B_N CLK Y Y_N VDD VSS
.param load = {standin_tau / 1k}

* INPUTS AS LOGIC LEVELS
BA a_high VSS V = 0.5 * (1 + tanh(40 * (v(A,VSS) - v(VDD,VSS) / 2)))
BAN a_n_high VSS V = 0.5 * (1 + tanh(40 * (v(A_N,VSS) - v(VDD,VSS) / 2)))
BB b_high VSS V = 0.5 * (1 + tanh(40 * (v(B,VSS) - v(VDD,VSS) / 2)))
BBN b_n_high VSS V = 0.5 * (1 + tanh(40 * (v(B_N,VSS) - v(VDD,VSS) / 2)))
BC clock_high VSS V = 0.5 * (1 + tanh(200 * (v(CLK,VSS) - v(VDD,VSS) / 2)))

* DYNAMIC NODES
* Each rail is set while CLK and its function are high and cleared while CLK is low, in 0.1 ps either
* way, and holds while CLK is high.
BSY VSS evaluated_y I = 10m * (v(clock_high) * (v(a_high) * v(b_n_high) + v(a_n_high) * v(b_high))
+ * (1 - v(evaluated_y)) - (1 - v(clock_high)) * v(evaluated_y))
CSY evaluated_y VSS 1f
BSN VSS evaluated_y_n I = 10m * (v(clock_high) * (v(a_high) * v(b_high) + v(a_n_high) * v(b_n_high))
+ * (1 - v(evaluated_y_n)) - (1 - v(clock_high)) * v(evaluated_y_n))
CSN evaluated_y_n VSS 1f

* OUTPUTS
BLY ideal_y VSS V = v(VDD,VSS) * v(evaluated_y)
R1 ideal_y Y 1k
C1 Y VSS {load}
BLN ideal_y_n VSS V = v(VDD,VSS) * v(evaluated_y_n)
R2 ideal_y_n Y_N 1k
C2 Y_N VSS {load}
.ends ibd_dxor2_1
