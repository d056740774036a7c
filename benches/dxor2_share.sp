* Charge sharing of ibd_dxor2_1: lowest level of a held dynamic node as an input rail rises onto a discharged inner node

* TIMING
* Two cycles of T = 2 ns, as in benches/dxor2.sp. Clock edges are placed by their 50 % points.
.param period = 2n
.param clk_rise = 150p
.param clk2_rise = {clk_rise + period}
.param clk2_fall = {clk2_rise + period/2}
.param stop = {clk2_fall + 100p}

* EDGES
* Clock and rails ramp linearly with a 20 to 80 % slew of 20 ps, the least of the library's grid. A
* held node loses the most to a sharp rail, because its keeper has the least time to make up the charge
* (on the schematic at tt, 1.082 V at 20 ps against 1.131 V at 100 ps).
.param slew = 20p
.param edge = {slew/0.6}

* FIRST CYCLE
* The rails that discharge the inner node rise 100 ps after CLK and fall together T/4 before CLK falls,
* as the outputs of gates on the phase before do. The inner node then floats below VSS through the
* precharge, pulled down by both gates as they fall. On the schematic at tt, rails still high when CLK
* fell let the precharge recharge it, and rails falling 200 ps apart left it less negative.
.param rails_rise = {clk_rise + 100p}
.param rails_fall = {clk_rise + period/4}

* SECOND CYCLE
* The sharing rail and the rail that completes the other side's path rise 100 ps and 300 ps after CLK,
* both after the precharge device is off.
.param first = {clk2_rise + 100p}
.param second = {clk2_rise + 300p}

.csparam supply = {vdd}
.csparam window_start = {clk2_rise + edge/2}
.csparam window_stop = {clk2_fall - edge/2}
.csparam stop = {stop}

VDD vdd 0 {vdd}
VSS vss 0 0
VLOW low 0 0

VCLK clk 0 PULSE(0 {vdd} {clk_rise - edge/2} {edge} {edge} {period/2 - edge} {period})
VCYCLE1 cycle1 0 PWL(0 0 {rails_rise - edge/2} 0 {rails_rise + edge/2} {vdd} {rails_fall - edge/2} {vdd}
+ {rails_fall + edge/2} 0)
VFIRST first 0 PWL(0 0 {first - edge/2} 0 {first + edge/2} {vdd})
VSECOND second 0 PWL(0 0 {second - edge/2} 0 {second + edge/2} {vdd})
VCYCLE1FIRST cycle1_first 0 PWL(0 0 {rails_rise - edge/2} 0 {rails_rise + edge/2} {vdd} {rails_fall - edge/2} {vdd}
+ {rails_fall + edge/2} 0 {first - edge/2} 0 {first + edge/2} {vdd})
VCYCLE1SECOND cycle1_second 0 PWL(0 0 {rails_rise - edge/2} 0 {rails_rise + edge/2} {vdd} {rails_fall - edge/2} {vdd}
+ {rails_fall + edge/2} 0 {second - edge/2} 0 {second + edge/2} {vdd})

* CANDIDATES
* An instance is named by its held rail (y or yn), the A rail that rises onto the inner node in the
* second cycle (a or an), the side that discharged that node in the first cycle and the order of the
* second cycle. Only the A rails join a dynamic node to an inner node, and the B rail under that node
* stays low, or the held node would evaluate. own: the held node itself discharged through the inner
* node. other: the other dynamic node did. before and after: the other B rail rises before or after the
* sharing rail, so the other side evaluates. low: both B rails stay low and both nodes are held.
*
* Held dy, A_N onto nb (B low)
Xy_an_own_before low cycle1_second cycle1 first clk y1 yn1 vdd vss ibd_dxor2_1
Xy_an_own_after low cycle1_first cycle1 second clk y2 yn2 vdd vss ibd_dxor2_1
Xy_an_own_low low cycle1_first cycle1 low clk y3 yn3 vdd vss ibd_dxor2_1
Xy_an_other_before cycle1 second cycle1 first clk y4 yn4 vdd vss ibd_dxor2_1
Xy_an_other_after cycle1 first cycle1 second clk y5 yn5 vdd vss ibd_dxor2_1
Xy_an_other_low cycle1 first cycle1 low clk y6 yn6 vdd vss ibd_dxor2_1
* Held dy, A onto nb_n (B_N low)
Xy_a_own_before cycle1_second low first cycle1 clk y7 yn7 vdd vss ibd_dxor2_1
Xy_a_own_after cycle1_first low second cycle1 clk y8 yn8 vdd vss ibd_dxor2_1
Xy_a_own_low cycle1_first low low cycle1 clk y9 yn9 vdd vss ibd_dxor2_1
Xy_a_other_before second cycle1 first cycle1 clk y10 yn10 vdd vss ibd_dxor2_1
Xy_a_other_after first cycle1 second cycle1 clk y11 yn11 vdd vss ibd_dxor2_1
Xy_a_other_low first cycle1 low cycle1 clk y12 yn12 vdd vss ibd_dxor2_1
* Held dy_n, A onto nb (B low)
Xyn_a_own_before cycle1_second low cycle1 first clk y13 yn13 vdd vss ibd_dxor2_1
Xyn_a_own_after cycle1_first low cycle1 second clk y14 yn14 vdd vss ibd_dxor2_1
Xyn_a_own_low cycle1_first low cycle1 low clk y15 yn15 vdd vss ibd_dxor2_1
Xyn_a_other_before second cycle1 cycle1 first clk y16 yn16 vdd vss ibd_dxor2_1
Xyn_a_other_after first cycle1 cycle1 second clk y17 yn17 vdd vss ibd_dxor2_1
Xyn_a_other_low first cycle1 cycle1 low clk y18 yn18 vdd vss ibd_dxor2_1
* Held dy_n, A_N onto nb_n (B_N low)
Xyn_an_own_before low cycle1_second first cycle1 clk y19 yn19 vdd vss ibd_dxor2_1
Xyn_an_own_after low cycle1_first second cycle1 clk y20 yn20 vdd vss ibd_dxor2_1
Xyn_an_own_low low cycle1_first low cycle1 clk y21 yn21 vdd vss ibd_dxor2_1
Xyn_an_other_before cycle1 second first cycle1 clk y22 yn22 vdd vss ibd_dxor2_1
Xyn_an_other_after cycle1 first second cycle1 clk y23 yn23 vdd vss ibd_dxor2_1
Xyn_an_other_low cycle1 first low cycle1 clk y24 yn24 vdd vss ibd_dxor2_1

.control
* SEARCH STATE
* level stays at -1 unless the measure of the held node exists, so a missing node stops the run.
let lowest = 2 * supply
let level = -1
let level_pct = 0
set lowest_case = none

tran 1p $&stop

* HELD DY
foreach case y_an_own_before y_an_own_after y_an_own_low y_an_other_before y_an_other_after y_an_other_low y_a_own_before y_a_own_after y_a_own_low y_a_other_before y_a_other_after y_a_other_low
  let level = -1
  meas tran held_low MIN v(x{$case}.dy) FROM=$&window_start TO=$&window_stop
  let level = held_low
  unlet held_low
  if level lt 0
    echo "held node of case {$case} not measured"
    quit 1
  end
  let level_pct = 100 * level / supply
  echo "low_{$case}_pct = $&level_pct"
  if level lt lowest
    let lowest = level
    set lowest_case = $case
  end
end

* HELD DY_N
foreach case yn_a_own_before yn_a_own_after yn_a_own_low yn_a_other_before yn_a_other_after yn_a_other_low yn_an_own_before yn_an_own_after yn_an_own_low yn_an_other_before yn_an_other_after yn_an_other_low
  let level = -1
  meas tran held_low MIN v(x{$case}.dy_n) FROM=$&window_start TO=$&window_stop
  let level = held_low
  unlet held_low
  if level lt 0
    echo "held node of case {$case} not measured"
    quit 1
  end
  let level_pct = 100 * level / supply
  echo "low_{$case}_pct = $&level_pct"
  if level lt lowest
    let lowest = level
    set lowest_case = $case
  end
end

* RESULT
* The worst case is the lowest, and the first case named keeps a tie.
let low_v = lowest
let low_pct = 100 * lowest / supply
echo "low_v = $&low_v"
echo "low_pct = $&low_pct"
echo "low worst case: $lowest_case"
quit 0
.endc

.end
