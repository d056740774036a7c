* Stand-in cells for the dor2 bench, with the OR2 hold time set by standin_hold

.subckt ibd_inv_4 A Y VDD VSS
B1 ideal VSS V = v(VDD,VSS) / 2 * (1 - tanh(20 * (v(A,VSS) - v(VDD,VSS) / 2)))
R1 ideal Y 1k
C1 Y VSS 40f
.ends ibd_inv_4

* The deck that includes these cells sets standin_hold, standin_eval_level, standin_prech_level and
* standin_stack.
*
* Y rises once A or B is high while the evaluation window is, and then holds whatever A and B do until
* keep falls, as a domino output holds until its precharge. A positive standin_hold opens the window
* that long after CLK rises, and a negative one holds keep that long after CLK falls, so y2 reaches the
* rail only when the overlap exceeds standin_hold. The next gate takes longer to latch than y1 takes to
* fall, which puts t_hold 6 to 13 ps above standin_hold at the 10 ps step of the bench.
*
* The window opens where CLK rises through standin_eval_level and keep falls where CLK falls through
* standin_prech_level, both fractions of VDD, so levels away from one half make t_hold and t_prech
* depend on the clock slew. A positive standin_stack holds keep that much longer while A and B are
* both high, as two charged branches would, and a negative one while both are low, so that both
* figures depend on the input history.
.subckt ibd_dor2_1 A B CLK Y VDD VSS
.param late = {standin_hold > 0 ? 1 : 0}
.param extended = {standin_hold < 0 ? 1 : 0}
.param stacked = {standin_stack > 0 ? 1 : 0}
.param bare = {standin_stack < 0 ? 1 : 0}
.param hold_ns = {abs(standin_hold) * 1e9}
.param stack_ns = {abs(standin_stack) * 1e9}

* INPUTS AS LOGIC LEVELS
BA a_high VSS V = 0.5 * (1 + tanh(40 * (v(A,VSS) - v(VDD,VSS) / 2)))
BB b_high VSS V = 0.5 * (1 + tanh(40 * (v(B,VSS) - v(VDD,VSS) / 2)))

* CLOCK LEVELS
BC clock_evaluates VSS V = 0.5 * (1 + tanh(40 * (v(CLK,VSS) - standin_eval_level * v(VDD,VSS))))
BD clock_keeps VSS V = 0.5 * (1 + tanh(40 * (v(CLK,VSS) - standin_prech_level * v(VDD,VSS))))

* TIMERS
* Each counts 1 V/ns from the edge that it follows and clears with a 1 ps time constant. It levels off
* towards 1000 V rather than at a clamp, which leaves the operating point well posed, and stays within
* 0.03 % of the time over the 0.5 ns that matters. Delay lines stalled the runs instead: each copies the
* breakpoints of its smooth input one delay later, and they multiply from gate to gate.
BU VSS since_rise I = 1m * v(clock_evaluates) * (1 - v(since_rise) / 1000) - (1 - v(clock_evaluates)) * v(since_rise)
CU since_rise VSS 1p
BV VSS since_fall I = 1m * (1 - v(clock_keeps)) * (1 - v(since_fall) / 1000) - v(clock_keeps) * v(since_fall)
CV since_fall VSS 1p
BX VSS since_release I = 1m * (1 - v(held)) * (1 - v(since_release) / 1000) - v(held) * v(since_release)
CX since_release VSS 1p

* HOLD
* The window and keep pass through 3 ps filters so that ngspice's step control sees their edges.
* Without them a 10 ps step moved t_hold by several ps from one hold to the next.
BW window_ideal VSS V = v(clock_evaluates)
+ * (1 - late + late * 0.5 * (1 + tanh(500 * (v(since_rise) - hold_ns))))
RW window_ideal window 1k
CW window VSS 3f
BH held VSS V = 1 - (1 - v(clock_keeps))
+ * (1 - extended * 0.5 * (1 + tanh(500 * (hold_ns - v(since_fall)))))

* STACK
BS stack_charged VSS V = stacked * v(a_high) * v(b_high) + bare * (1 - v(a_high)) * (1 - v(b_high))
BK keep_ideal VSS V = 1 - (1 - v(held))
+ * (1 - v(stack_charged) * 0.5 * (1 + tanh(500 * (stack_ns - v(since_release)))))
RK keep_ideal keep 1k
CK keep VSS 3f

* STATE
* The state runs from 0 to 1 V on CS. It sets through 20 ps, latches through 50 ps while keep is high
* and clears through 1 ps once keep is below one half. RS only gives the operating point a path to VSS.
BL latched VSS V = 0.5 * (1 + tanh(20 * (v(state) - 0.5)))
BR clearing VSS V = 0.5 * (1 + tanh(20 * (0.5 - v(keep))))
BN VSS state I = 0.05 * (1 - (1 - v(a_high)) * (1 - v(b_high))) * v(window) * (1 - v(state))
+ + 0.02 * v(keep) * (v(latched) - v(state))
+ - v(clearing) * v(state)
CS state VSS 1p
RS state VSS 1meg

* OUTPUT
BO ideal VSS V = v(VDD,VSS) * v(state)
R1 ideal Y 1k
C1 Y VSS 10f
.ends ibd_dor2_1
