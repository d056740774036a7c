* Precharge and hold time of ibd_dxor2_1 in FO4 of ibd_inv_4

* TIMING
* The period T is 2 ns, so the search range of -T/4 to +T/4 covers a hold time of 4.2 FO4 even at an
* FO4 of 110.9 ps, the largest allowed at ss (466 ps). Clock edges are placed by their 50 % points, and
* the overlap is the fall of clk1 less the rise of clk2.
.param period = 2n
.param overlap = {period/4}
.param clk1_rise = 150p
.param clk1_fall = {clk1_rise + period/2}
.param clk2_rise = {clk1_fall - overlap}
.param clk2_fall = {clk2_rise + period/2}
.param stop = {clk1_fall + 3*period/4 + 50p}

* CLOCK EDGES
* slew is 20 to 80 % on linear ramps: 20 ps, the least of the library's grid, and 100 ps, the slow edge
* of benches/dand2.sp. On the schematics at ss the CLK pin of ibd_dxor2_1 draws 1.56 times the charge of
* that of ibd_dor2_1 (2.67 fF in its Liberty), about 4.2 fF, so the plan's phase of 16 pins and 10 fF,
* scaled from the AND2's 58 ps by its load, rises in about 92 ps, within the slow edge.
.param slew = 20p
.param edge = {slew/0.6}

* INPUT STATE OF THE FIRST GATE
* a_high = 1 raises A of X1 and a_high = 0 raises A_N; b_high does the same for B. X1 evaluates y1 when
* exactly one of A and B is high, else y1_n. Every gate on clk2 takes the rails of X1 on A and A_N and
* has its B rails tied as X1's are, so X2 evaluates y2 when A of X1 is high and y2_n when A_N is. The
* four states thus run each of the four paths of the tree once in X1 and once in X2.
.param a_high = 1
.param b_high = 0

* INPUT HISTORY OF THE FIRST GATE
* early = 0 holds the high rails of X1 up, so the precharge also charges the inner nodes of the
* evaluated path and that rail falls late. early = 1 lets them fall T/4 before clk1 falls, as the
* outputs of gates on the phase before do, so only the dynamic node charges and the rail falls soonest.
.param early = 0
.param inputs_fall = {early ? clk1_fall - period/4 : stop + period}

* LEVELS
* A rail of X1 has precharged once it is 0.1 V below the lowest short-channel VTN of the SG13G2 Process
* Specification (VTN015x013, 0.40 V, section 2.1), where the A devices of the driven gates are off.
* They are 0.98 um wide, between the 0.15 um and 10 um devices of that table. The level stays in
* volts at every corner because the threshold does not scale with the supply.
.param low_level = 0.30

* A rail of X2 counts as high within 10 % of VDD
.param high_level = {0.9*vdd}

.csparam period = {period}
.csparam supply = {vdd}
.csparam clk2_rise = {clk2_rise}
.csparam clk2_fall = {clk2_fall}
.csparam stop = {stop}
.csparam low_level = {low_level}
.csparam high_level = {high_level}

VDD vdd 0 {vdd}
VSS vss 0 0

* FO4 CHAIN
VFO4 fin 0 PULSE(0 {vdd} 200p 60p 60p 1.2n 2.4n)
XF1 fin f1 vdd vss ibd_inv_4
XF2 f1 f2 vdd vss ibd_inv_4
XF3 f2 f3 vdd vss ibd_inv_4
XF4 f3 f4 vdd vss ibd_inv_4
XF5 f4 f5 vdd vss ibd_inv_4
XF1a f1 fs1a vdd vss ibd_inv_4
XF1b f1 fs1b vdd vss ibd_inv_4
XF1c f1 fs1c vdd vss ibd_inv_4
XF2a f2 fs2a vdd vss ibd_inv_4
XF2b f2 fs2b vdd vss ibd_inv_4
XF2c f2 fs2c vdd vss ibd_inv_4
XF3a f3 fs3a vdd vss ibd_inv_4
XF3b f3 fs3b vdd vss ibd_inv_4
XF3c f3 fs3c vdd vss ibd_inv_4
XF4a f4 fs4a vdd vss ibd_inv_4
XF4b f4 fs4b vdd vss ibd_inv_4
XF4c f4 fs4c vdd vss ibd_inv_4
XF5a f5 fs5a vdd vss ibd_inv_4
XF5b f5 fs5b vdd vss ibd_inv_4
XF5c f5 fs5c vdd vss ibd_inv_4
XF5d f5 fs5d vdd vss ibd_inv_4

* CLOCKS
* One pulse each, so X1 evaluates once and a late clk2 cannot catch a second evaluation.
VCLK1 clk1 0 PULSE(0 {vdd} {clk1_rise - edge/2} {edge} {edge} {period/2 - edge})
VCLK2 clk2 0 PULSE(0 {vdd} {clk2_rise - edge/2} {edge} {edge} {period/2 - edge})

* RAILS
VINA in_a 0 PWL(0 {a_high*vdd} {inputs_fall - edge/2} {a_high*vdd} {inputs_fall + edge/2} 0)
VINAN in_a_n 0 PWL(0 {(1 - a_high)*vdd} {inputs_fall - edge/2} {(1 - a_high)*vdd} {inputs_fall + edge/2} 0)
VINB in_b 0 PWL(0 {b_high*vdd} {inputs_fall - edge/2} {b_high*vdd} {inputs_fall + edge/2} 0)
VINBN in_b_n 0 PWL(0 {(1 - b_high)*vdd} {inputs_fall - edge/2} {(1 - b_high)*vdd} {inputs_fall + edge/2} 0)
VB2 b2 0 {b_high*vdd}
VB2N b2_n 0 {(1 - b_high)*vdd}

* XOR2 PAIR
* Each rail of X1 and of X2 drives the A or A_N input of four gates. The loads share clk2, so they
* evaluate while X1 precharges. An A pin is the gate of two devices and a B pin of one, and on the
* schematic at tt the rails of X1 on B and B_N instead gave a t_prech 21 ps and a t_hold 11 ps lower.
X1 in_a in_a_n in_b in_b_n clk1 y1 y1_n vdd vss ibd_dxor2_1
X2 y1 y1_n b2 b2_n clk2 y2 y2_n vdd vss ibd_dxor2_1
X2a y1 y1_n b2 b2_n clk2 y2a y2a_n vdd vss ibd_dxor2_1
X2b y1 y1_n b2 b2_n clk2 y2b y2b_n vdd vss ibd_dxor2_1
X2c y1 y1_n b2 b2_n clk2 y2c y2c_n vdd vss ibd_dxor2_1
X3a y2 y2_n b2 b2_n clk2 y3a y3a_n vdd vss ibd_dxor2_1
X3b y2 y2_n b2 b2_n clk2 y3b y3b_n vdd vss ibd_dxor2_1
X3c y2 y2_n b2 b2_n clk2 y3c y3c_n vdd vss ibd_dxor2_1
X3d y2 y2_n b2 b2_n clk2 y3d y3d_n vdd vss ibd_dxor2_1

.control
* SEARCH STATE
* Every vector is made here, in the constant plot, which destroy all keeps. Ten halvings of T/2 give a
* resolution of 0.98 ps. A decision stays at -1 unless the measure of the second gate's rail exists, so
* a probe without it stops the run instead of counting as a fail.
let half = supply / 2
let steps = 10
let fo4_s = -1
let prech_s = -1
let prech_worst = -1
let hold_worst = -1
let low = 0
let high = 0
let trial = 0
let decision = -1
let slew_now = 0
let early_now = 0
let a_now = 0
let b_now = 0
let index = 0
let t_prech_ps = 0
let t_hold_ps = 0
set prech_case = none
set hold_case = none

* CASES
* A case is named by the rail of X1 that evaluates (y or yn), the high rails of A and B, the input
* history and the clock edge, in the order of the vectors.
compose a_values values 1 1 1 1 0 0 0 0 1 1 1 1 0 0 0 0
compose b_values values 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0
compose earlies values 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1
compose slews values 20e-12 100e-12 20e-12 100e-12 20e-12 100e-12 20e-12 100e-12 20e-12 100e-12 20e-12 100e-12 20e-12 100e-12 20e-12 100e-12

foreach case y_a_bn_held_sharp y_a_bn_held_slow y_a_bn_early_sharp y_a_bn_early_slow y_an_b_held_sharp y_an_b_held_slow y_an_b_early_sharp y_an_b_early_slow yn_a_b_held_sharp yn_a_b_held_slow yn_a_b_early_sharp yn_a_b_early_slow yn_an_bn_held_sharp yn_an_bn_held_slow yn_an_bn_early_sharp yn_an_bn_early_slow
  let a_now = a_values[index]
  let b_now = b_values[index]
  let early_now = earlies[index]
  let slew_now = slews[index]
  alterparam a_high = $&a_now
  alterparam b_high = $&b_now
  alterparam early = $&early_now
  alterparam slew = $&slew_now
  let low = -period / 4
  let high = period / 4

  * RAILS OF THE CASE
  set first_rail = y1
  if a_now eq b_now
    set first_rail = y1_n
  end
  set second_rail = y2_n
  if a_now eq 1
    set second_rail = y2
  end

  * REFERENCE RUN AT THE HIGH END
  * The 1 ps step matches the fo4 bench, so both FO4 figures agree, and times the precharge. The probes
  * after it run at 10 ps, as in benches/dand2.sp.
  alterparam overlap = $&high
  reset
  let decision = -1
  let prech_s = -1
  tran 1p $&stop
  if index eq 0
    meas tran fall_s TRIG v(f2) VAL=$&half RISE=1 TARG v(f3) VAL=$&half FALL=1
    meas tran rise_s TRIG v(f2) VAL=$&half FALL=1 TARG v(f3) VAL=$&half RISE=1
    let fo4_s = (fall_s + rise_s) / 2
  end
  meas tran prech TRIG v(clk1) VAL=$&half FALL=1 TARG v($first_rail) VAL=$&low_level FALL=1
  meas tran second_max MAX v($second_rail) FROM=$&clk2_rise TO=$&clk2_fall
  let prech_s = prech
  let decision = second_max ge high_level
  destroy all

  if fo4_s le 0
    echo "FO4 chain not measured"
    quit 1
  end
  if prech_s le 0
    echo "t_prech of case {$case} not measured"
    quit 1
  end
  let t_prech_ps = prech_s * 1e12
  echo "t_prech_{$case}_ps = $&t_prech_ps"
  if prech_s gt prech_worst
    let prech_worst = prech_s
    set prech_case = $case
  end

  * HIGH END
  if decision lt 0
    echo "t_hold probe of case {$case} at the high end undecided"
    quit 1
  end
  if decision eq 0
    echo "t_hold of case {$case} not bracketed: the high end fails"
    quit 1
  end

  * LOW END
  alterparam overlap = $&low
  reset
  let decision = -1
  tran 10p $&stop
  meas tran second_max MAX v($second_rail) FROM=$&clk2_rise TO=$&clk2_fall
  let decision = second_max ge high_level
  destroy all
  if decision lt 0
    echo "t_hold probe of case {$case} at the low end undecided"
    quit 1
  end
  if decision eq 1
    echo "t_hold of case {$case} not bracketed: the low end passes"
    quit 1
  end

  * BISECTION
  repeat $&steps
    let trial = (low + high) / 2
    alterparam overlap = $&trial
    reset
    let decision = -1
    tran 10p $&stop
    meas tran second_max MAX v($second_rail) FROM=$&clk2_rise TO=$&clk2_fall
    let decision = second_max ge high_level
    destroy all
    if decision lt 0
      echo "t_hold probe of case {$case} at $&trial s undecided"
      quit 1
    end
    if decision eq 1
      let high = trial
    else
      let low = trial
    end
  end

  let t_hold_ps = high * 1e12
  echo "t_hold_{$case}_ps = $&t_hold_ps"
  if index eq 0
    let hold_worst = high
    set hold_case = $case
  end
  if high gt hold_worst
    let hold_worst = high
    set hold_case = $case
  end
  let index = index + 1
end

* RESULT
* The worst case of each figure is its greatest, and the first case named keeps a tie.
let fo4_ps = fo4_s * 1e12
let t_prech_ps = prech_worst * 1e12
let t_prech_fo4 = prech_worst / fo4_s
let t_hold_ps = hold_worst * 1e12
let t_hold_fo4 = hold_worst / fo4_s
echo "fo4_ps = $&fo4_ps"
echo "t_prech_ps = $&t_prech_ps"
echo "t_prech_fo4 = $&t_prech_fo4"
echo "t_prech worst case: $prech_case"
echo "t_hold_ps = $&t_hold_ps"
echo "t_hold_fo4 = $&t_hold_fo4"
echo "t_hold worst case: $hold_case"
quit 0
.endc

.end
