* Least phase overlap that passes a token down a chain of ibd_dand2_1, one gate a phase

* PHASES
* Four phases of period T = 4 ns. Phase k rises (k - 1) T/4 after phase 1 and stays high for T/4 plus
* the overlap, so every adjacent pair overlaps by the same amount, phase 4 and phase 1 of the next
* cycle too. Edges are placed by their 50 % points. The search runs from -T/8 to +T/8, so the shortest
* phase is still three times the slow edge.
.param period = 4n
.param overlap = {period/8}
.param width = {period/4 + overlap}
.param start = 150p
.param stop = {start + period + width + 300p}

* CLOCK EDGES
* The two edges of benches/dand2.sp, 20 to 80 % on linear ramps
.param slew = 20p
.param edge = {slew/0.6}

* y5 counts as high within 10 % of the rail
.param high_level = {0.9*vdd}

.csparam period = {period}
.csparam window_start = {start + period}
.csparam window_stop = {start + period + width}
.csparam stop = {stop}
.csparam high_level = {high_level}

VDD vdd 0 {vdd}
VSS vss 0 0

VPH1 ph1 0 PULSE(0 {vdd} {start - edge/2} {edge} {edge} {width - edge} {period})
VPH2 ph2 0 PULSE(0 {vdd} {start + period/4 - edge/2} {edge} {edge} {width - edge} {period})
VPH3 ph3 0 PULSE(0 {vdd} {start + period/2 - edge/2} {edge} {edge} {width - edge} {period})
VPH4 ph4 0 PULSE(0 {vdd} {start + 3*period/4 - edge/2} {edge} {edge} {width - edge} {period})

* TOKEN
* The first gate's input is high while phase 1 rises and falls halfway through it, so that the gate has
* evaluated and its input has precharged before its clock falls, the early history of the pair bench.
* The other gates take their input from the gate before them.
VTOKEN token 0 PWL(0 {vdd} {start + width/2 - edge/2} {vdd} {start + width/2 + edge/2} 0)

* CHAIN
* Every output drives four domino inputs: the next gate and three copies beside it on the same phase.
* The fifth gate evaluates on phase 1 of the second cycle, so the pair phase 4 to phase 1 is crossed.
X1 token vdd ph1 y1 vdd vss ibd_dand2_1
X2 y1 vdd ph2 y2 vdd vss ibd_dand2_1
X3 y2 vdd ph3 y3 vdd vss ibd_dand2_1
X4 y3 vdd ph4 y4 vdd vss ibd_dand2_1
X5 y4 vdd ph1 y5 vdd vss ibd_dand2_1
X2a y1 vdd ph2 l2a vdd vss ibd_dand2_1
X2b y1 vdd ph2 l2b vdd vss ibd_dand2_1
X2c y1 vdd ph2 l2c vdd vss ibd_dand2_1
X3a y2 vdd ph3 l3a vdd vss ibd_dand2_1
X3b y2 vdd ph3 l3b vdd vss ibd_dand2_1
X3c y2 vdd ph3 l3c vdd vss ibd_dand2_1
X4a y3 vdd ph4 l4a vdd vss ibd_dand2_1
X4b y3 vdd ph4 l4b vdd vss ibd_dand2_1
X4c y3 vdd ph4 l4c vdd vss ibd_dand2_1
X5a y4 vdd ph1 l5a vdd vss ibd_dand2_1
X5b y4 vdd ph1 l5b vdd vss ibd_dand2_1
X5c y4 vdd ph1 l5c vdd vss ibd_dand2_1
X6a y5 vdd ph2 l6a vdd vss ibd_dand2_1
X6b y5 vdd ph2 l6b vdd vss ibd_dand2_1
X6c y5 vdd ph2 l6c vdd vss ibd_dand2_1
X6d y5 vdd ph2 l6d vdd vss ibd_dand2_1

.control
* SEARCH STATE
* Every vector is made here, in the constant plot, which destroy all keeps. Ten halvings of T/4 give a
* resolution of 0.98 ps, as in benches/dand2.sp. A decision stays at -1 unless the measure of y5
* exists, so a probe without it stops the run instead of counting as a fail.
let steps = 10
let low = 0
let high = 0
let trial = 0
let decision = -1
let slew_now = 0
let index = 0
let overlap_ps = 0
let worst = 0
set worst_case = none
compose slews values 20e-12 100e-12

foreach case sharp slow
  let slew_now = slews[index]
  alterparam slew = $&slew_now
  let low = -period / 8
  let high = period / 8

  * HIGH END
  alterparam overlap = $&high
  reset
  let decision = -1
  tran 10p $&stop
  meas tran y5_max MAX v(y5) FROM=$&window_start TO=$&window_stop
  let decision = y5_max ge high_level
  destroy all
  if decision lt 0
    echo "chain probe of the {$case} edge at the high end undecided"
    quit 1
  end
  if decision eq 0
    echo "chain overlap of the {$case} edge not bracketed: the high end fails"
    quit 1
  end

  * LOW END
  alterparam overlap = $&low
  reset
  let decision = -1
  tran 10p $&stop
  meas tran y5_max MAX v(y5) FROM=$&window_start TO=$&window_stop
  let decision = y5_max ge high_level
  destroy all
  if decision lt 0
    echo "chain probe of the {$case} edge at the low end undecided"
    quit 1
  end
  if decision eq 1
    echo "chain overlap of the {$case} edge not bracketed: the low end passes"
    quit 1
  end

  * BISECTION
  repeat $&steps
    let trial = (low + high) / 2
    alterparam overlap = $&trial
    reset
    let decision = -1
    tran 10p $&stop
    meas tran y5_max MAX v(y5) FROM=$&window_start TO=$&window_stop
    let decision = y5_max ge high_level
    destroy all
    if decision lt 0
      echo "chain probe of the {$case} edge at $&trial s undecided"
      quit 1
    end
    if decision eq 1
      let high = trial
    else
      let low = trial
    end
  end

  let overlap_ps = high * 1e12
  echo "overlap_{$case}_ps = $&overlap_ps"
  if index eq 0
    let worst = high
    set worst_case = $case
  end
  if high gt worst
    let worst = high
    set worst_case = $case
  end
  let index = index + 1
end

* RESULT
* The greatest overlap is the worst, and the first edge named keeps a tie.
let overlap_ps = worst * 1e12
echo "overlap_ps = $&overlap_ps"
echo "chain overlap worst edge: $worst_case"
quit 0
.endc

.end
