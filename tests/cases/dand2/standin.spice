* Stand-in cells for the dand2 bench, with the AND2 hold time set by standin_hold

.subckt ibd_inv_4 A Y VDD VSS
B1 ideal VSS V = v(VDD,VSS) / 2 * (1 - tanh(20 * (v(A,VSS) - v(VDD,VSS) / 2)))
R1 ideal Y 1k
C1 Y VSS 40f
.ends ibd_inv_4

* A positive hold delays the rise of the clock that the gate sees and a negative one delays its fall,
* so y2 reaches the rail only when the overlap exceeds standin_hold. The output RC adds 15 to 20 ps.
.subckt ibd_dand2_1 A B CLK Y VDD VSS
.param late = {standin_hold >= 0 ? 1 : 0}

* INPUTS AS LOGIC LEVELS
BA a_high VSS V = 0.5 * (1 + tanh(40 * (v(A,VSS) - v(VDD,VSS) / 2)))
BB b_high VSS V = 0.5 * (1 + tanh(40 * (v(B,VSS) - v(VDD,VSS) / 2)))
BC clock_high VSS V = 0.5 * (1 + tanh(40 * (v(CLK,VSS) - v(VDD,VSS) / 2)))

* DELAYED CLOCK
T1 clock_high VSS delayed VSS Z0=50 TD={max(abs(standin_hold), 1p)}
RT delayed VSS 50

* OUTPUT
BE evaluate VSS V = late * v(clock_high) * v(delayed)
+ + (1 - late) * (1 - (1 - v(clock_high)) * (1 - v(delayed)))
BL ideal VSS V = v(VDD,VSS) * v(a_high) * v(b_high) * v(evaluate)
R1 ideal Y 1k
C1 Y VSS 10f
.ends ibd_dand2_1
