* Stand-in cells for the dxor2 bench, with the XOR2 hold time set by standin_hold

.subckt ibd_inv_4 A Y VDD VSS
B1 ideal VSS V = v(VDD,VSS) / 2 * (1 - tanh(20 * (v(A,VSS) - v(VDD,VSS) / 2)))
R1 ideal Y 1k
C1 Y VSS 40f
.ends ibd_inv_4

* The deck that includes these cells sets standin_hold, standin_eval_level, standin_prech_level,
* standin_stack, standin_rail and standin_path.
*
* Y rises once A and B_N or A_N and B are high while the evaluation window is, Y_N once A and B or A_N
* and B_N are, and each then holds whatever the inputs do until its keep falls. standin_hold,
* standin_eval_level and standin_prech_level act as in the OR2 stand-in of the dor2 bench.
*
* Three knobs hold a rail's keep longer after CLK falls, and their delays add. A positive standin_stack
* holds it while the rail's function is true, as charged inner nodes would, and a negative one while it
* is false. A positive standin_rail holds the keep of Y and a negative one that of Y_N. A positive
* standin_path holds it when B was the high rail of the last evaluation and a negative one when B_N
* was. The last evaluation's B is kept in b_seen, since the inputs may have fallen before CLK does.
.subckt ibd_dxor2_1 A A_N B B_N CLK Y Y_N VDD VSS
.param late = {standin_hold > 0 ? 1 : 0}
.param extended = {standin_hold < 0 ? 1 : 0}
.param stacked = {standin_stack > 0 ? 1 : 0}
.param bare = {standin_stack < 0 ? 1 : 0}
.param on_y = {standin_rail > 0 ? 1 : 0}
.param on_y_n = {standin_rail < 0 ? 1 : 0}
.param on_b = {standin_path > 0 ? 1 : 0}
.param on_b_n = {standin_path < 0 ? 1 : 0}
.param hold_ns = {abs(standin_hold) * 1e9}
.param stack_ns = {abs(standin_stack) * 1e9}
.param rail_ns = {abs(standin_rail) * 1e9}
.param path_ns = {abs(standin_path) * 1e9}

* INPUTS AS LOGIC LEVELS
BA a_high VSS V = 0.5 * (1 + tanh(40 * (v(A,VSS) - v(VDD,VSS) / 2)))
BAN a_n_high VSS V = 0.5 * (1 + tanh(40 * (v(A_N,VSS) - v(VDD,VSS) / 2)))
BB b_high VSS V = 0.5 * (1 + tanh(40 * (v(B,VSS) - v(VDD,VSS) / 2)))
BBN b_n_high VSS V = 0.5 * (1 + tanh(40 * (v(B_N,VSS) - v(VDD,VSS) / 2)))
BFY y_true VSS V = v(a_high) * v(b_n_high) + v(a_n_high) * v(b_high)
BFN y_n_true VSS V = v(a_high) * v(b_high) + v(a_n_high) * v(b_n_high)

* CLOCK LEVELS
BC clock_evaluates VSS V = 0.5 * (1 + tanh(40 * (v(CLK,VSS) - standin_eval_level * v(VDD,VSS))))
BD clock_keeps VSS V = 0.5 * (1 + tanh(40 * (v(CLK,VSS) - standin_prech_level * v(VDD,VSS))))

* TIMERS
* As in the OR2 stand-in: 1 V/ns from the edge that each follows, cleared with a 1 ps time constant.
BU VSS since_rise I = 1m * v(clock_evaluates) * (1 - v(since_rise) / 1000) - (1 - v(clock_evaluates)) * v(since_rise)
CU since_rise VSS 1p
BV VSS since_fall I = 1m * (1 - v(clock_keeps)) * (1 - v(since_fall) / 1000) - v(clock_keeps) * v(since_fall)
CV since_fall VSS 1p
BX VSS since_release I = 1m * (1 - v(held)) * (1 - v(since_release) / 1000) - v(held) * v(since_release)
CX since_release VSS 1p

* HOLD
BW window_ideal VSS V = v(clock_evaluates)
+ * (1 - late + late * 0.5 * (1 + tanh(500 * (v(since_rise) - hold_ns))))
RW window_ideal window 1k
CW window VSS 3f
BH held VSS V = 1 - (1 - v(clock_keeps))
+ * (1 - extended * 0.5 * (1 + tanh(500 * (hold_ns - v(since_fall)))))

* LAST B
* Set within 10 ps by B and cleared by B_N while the window is open, and kept while both are low.
BM VSS b_seen I = 0.1m * v(window) * (v(b_high) * (1 - v(b_seen)) - v(b_n_high) * v(b_seen))
CM b_seen VSS 1f
RM b_seen VSS 1e12

* KEEP OF EACH RAIL
* extra_y and extra_y_n are the added delays in ns. The tanh of the delay drops a keep that has none.
BEY extra_y VSS V = stack_ns * (stacked * v(y_true) + bare * (1 - v(y_true))) + rail_ns * on_y
+ + path_ns * (on_b * v(b_seen) + on_b_n * (1 - v(b_seen)))
BEN extra_y_n VSS V = stack_ns * (stacked * v(y_n_true) + bare * (1 - v(y_n_true))) + rail_ns * on_y_n
+ + path_ns * (on_b * v(b_seen) + on_b_n * (1 - v(b_seen)))
BKY keep_y_ideal VSS V = 1 - (1 - v(held))
+ * (1 - tanh(1000 * v(extra_y)) * 0.5 * (1 + tanh(500 * (v(extra_y) - v(since_release)))))
RKY keep_y_ideal keep_y 1k
CKY keep_y VSS 3f
BKN keep_y_n_ideal VSS V = 1 - (1 - v(held))
+ * (1 - tanh(1000 * v(extra_y_n)) * 0.5 * (1 + tanh(500 * (v(extra_y_n) - v(since_release)))))
RKN keep_y_n_ideal keep_y_n 1k
CKN keep_y_n VSS 3f

* STATES
* As in the OR2 stand-in, one for each rail
BLY latched_y VSS V = 0.5 * (1 + tanh(20 * (v(state_y) - 0.5)))
BRY clearing_y VSS V = 0.5 * (1 + tanh(20 * (0.5 - v(keep_y))))
BNY VSS state_y I = 0.05 * v(y_true) * v(window) * (1 - v(state_y))
+ + 0.02 * v(keep_y) * (v(latched_y) - v(state_y))
+ - v(clearing_y) * v(state_y)
CSY state_y VSS 1p
RSY state_y VSS 1meg
BLN latched_y_n VSS V = 0.5 * (1 + tanh(20 * (v(state_y_n) - 0.5)))
BRN clearing_y_n VSS V = 0.5 * (1 + tanh(20 * (0.5 - v(keep_y_n))))
BNN VSS state_y_n I = 0.05 * v(y_n_true) * v(window) * (1 - v(state_y_n))
+ + 0.02 * v(keep_y_n) * (v(latched_y_n) - v(state_y_n))
+ - v(clearing_y_n) * v(state_y_n)
CSN state_y_n VSS 1p
RSN state_y_n VSS 1meg

* OUTPUTS
BOY ideal_y VSS V = v(VDD,VSS) * v(state_y)
R1 ideal_y Y 1k
C1 Y VSS 10f
BON ideal_y_n VSS V = v(VDD,VSS) * v(state_y_n)
R2 ideal_y_n Y_N 1k
C2 Y_N VSS 10f
.ends ibd_dxor2_1
