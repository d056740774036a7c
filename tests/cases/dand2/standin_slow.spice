* Stand-in cells for the dand2 bench, with the AND2 output a single RC of 100 ps

.subckt ibd_inv_4 A Y VDD VSS
B1 ideal VSS V = v(VDD,VSS) / 2 * (1 - tanh(20 * (v(A,VSS) - v(VDD,VSS) / 2)))
R1 ideal Y 1k
C1 Y VSS 40f
.ends ibd_inv_4

* The clock switches at its 50 % point within 2 ps, so Y falls from VDD as VDD * exp(-t / 100 ps)
* from there and crosses a level V at 100 ps * ln(VDD / V).
.subckt ibd_dand2_1 A B CLK Y VDD VSS

* INPUTS AS LOGIC LEVELS
BA a_high VSS V = 0.5 * (1 + tanh(40 * (v(A,VSS) - v(VDD,VSS) / 2)))
BB b_high VSS V = 0.5 * (1 + tanh(40 * (v(B,VSS) - v(VDD,VSS) / 2)))
BC clock_high VSS V = 0.5 * (1 + tanh(200 * (v(CLK,VSS) - v(VDD,VSS) / 2)))

* DYNAMIC NODE
* evaluated is set while CLK and both inputs are high and cleared while CLK is low, in 0.1 ps either
* way. It holds while CLK is high, so inputs that fall before CLK do not pull Y down early.
BS VSS evaluated I = 10m * (v(clock_high) * v(a_high) * v(b_high) * (1 - v(evaluated))
+ - (1 - v(clock_high)) * v(evaluated))
CS evaluated VSS 1f

* OUTPUT
BL ideal VSS V = v(VDD,VSS) * v(evaluated)
R1 ideal Y 1k
C1 Y VSS 100f
.ends ibd_dand2_1
