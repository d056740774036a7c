* Keeper of ibd_dxor2_1: stack-to-keeper margin of each path and droop of a held dynamic node

* CLOCK
* Period and d as in the keeper bench of ibd_dand2_1.
.param period = 100n
.param delay = 0.18n
.param float = {period/2 - delay}
.param edge = 50p
.param first = 0.5n
.param start = 2.5n
.param stop = {start + delay + float}

.csparam supply = {vdd}
.csparam first = {first}
.csparam start = {start}
.csparam stop = {stop}

VDD vdd 0 {vdd}
VSS vss 0 0
VHIGH high 0 {vdd}
VLOW low 0 0

* MARGIN
* dy and dy_n are forced to VDD/2 and Y and Y_N are held low, so both keepers are fully on. Each path
* instance turns on one three-high path of the tree, named by its rail and the high rails of A and B,
* and XKEEP with every rail low carries the keeper currents alone.
VHALF half 0 {vdd/2}
Xy_a_bn high low low high high y_a_bn y_a_bn_n vdd vss ibd_dxor2_1
VY1 y_a_bn 0 0
VYN1 y_a_bn_n 0 0
Vforce_y_a_bn xy_a_bn.dy half 0
Vother_y_a_bn xy_a_bn.dy_n half 0
Xy_an_b low high high low high y_an_b y_an_b_n vdd vss ibd_dxor2_1
VY2 y_an_b 0 0
VYN2 y_an_b_n 0 0
Vforce_y_an_b xy_an_b.dy half 0
Vother_y_an_b xy_an_b.dy_n half 0
Xyn_a_b high low high low high yn_a_b yn_a_b_n vdd vss ibd_dxor2_1
VY3 yn_a_b 0 0
VYN3 yn_a_b_n 0 0
Vforce_yn_a_b xyn_a_b.dy_n half 0
Vother_yn_a_b xyn_a_b.dy half 0
Xyn_an_bn low high low high high yn_an_bn yn_an_bn_n vdd vss ibd_dxor2_1
VY4 yn_an_bn 0 0
VYN4 yn_an_bn_n 0 0
Vforce_yn_an_bn xyn_an_bn.dy_n half 0
Vother_yn_an_bn xyn_an_bn.dy half 0
XKEEP low low low low high ykeep ykeep_n vdd vss ibd_dxor2_1
VYKEEP ykeep 0 0
VYNKEEP ykeep_n 0 0
Vkeep_y xkeep.dy half 0
Vkeep_y_n xkeep.dy_n half 0

* DROOP
* In the held cycle the other rail evaluates and the held node stays high beside the inner node that
* the other side discharged, with only an off A device between them. The inner node under the held
* node's own on A device leaks through two more off devices, one to n2 and one to the discharged
* dynamic node. An instance is named by the held rail, the high rails of A and B in the held cycle and
* the first cycle, which sets what the held node's own inner node holds when CLK rises again:
* held: the first cycle was the held cycle's, so that node was charged through the on A device.
* own: the held node discharged through it. other: the other dynamic node discharged through it.
* charged: the held cycle's A rail rose while CLK was low and charged it through the A device.
* The first cycle's rails fall with CLK, as in the keeper bench of ibd_dand2_1. On the schematic at fs
* 125 C, rails that fell 0.5 ns before CLK left the held node 3 mV higher.
VCLK clk 0 PWL(0 0 {first} 0 {first + edge} {vdd} {first + 1n} {vdd} {first + 1n + edge} 0
+ {start} 0 {start + edge} {vdd} {stop} {vdd} {stop + edge} 0)
VHELD held 0 PWL(0 0 {start + edge} 0 {start + 2*edge} {vdd} {stop} {vdd} {stop + edge} 0)
VFIRST cycle1 0 PWL(0 0 {first + 0.1n} 0 {first + 0.1n + edge} {vdd} {first + 1n} {vdd} {first + 1n + edge} 0)
VBOTH both 0 PWL(0 0 {first + 0.1n} 0 {first + 0.1n + edge} {vdd} {first + 1n} {vdd} {first + 1n + edge} 0
+ {start + edge} 0 {start + 2*edge} {vdd} {stop} {vdd} {stop + edge} 0)
VCHARGE charge 0 PWL(0 0 {first + 1.2n} 0 {first + 1.2n + edge} {vdd} {stop} {vdd} {stop + edge} 0)
* Held dy, A and B high: dy_n discharges through nb, dy sits on nb_n
Xy_a_b_held both low both low clk d1 dn1 vdd vss ibd_dxor2_1
Xy_a_b_own both low held cycle1 clk d2 dn2 vdd vss ibd_dxor2_1
Xy_a_b_other held cycle1 held cycle1 clk d3 dn3 vdd vss ibd_dxor2_1
Xy_a_b_charged charge low held low clk d4 dn4 vdd vss ibd_dxor2_1
* Held dy, A_N and B_N high: dy_n discharges through nb_n, dy sits on nb
Xy_an_bn_held low both low both clk d5 dn5 vdd vss ibd_dxor2_1
Xy_an_bn_own low both cycle1 held clk d6 dn6 vdd vss ibd_dxor2_1
Xy_an_bn_other cycle1 held cycle1 held clk d7 dn7 vdd vss ibd_dxor2_1
Xy_an_bn_charged low charge low held clk d8 dn8 vdd vss ibd_dxor2_1
* Held dy_n, A and B_N high: dy discharges through nb_n, dy_n sits on nb
Xyn_a_bn_held both low low both clk d9 dn9 vdd vss ibd_dxor2_1
Xyn_a_bn_own both low cycle1 held clk d10 dn10 vdd vss ibd_dxor2_1
Xyn_a_bn_other held cycle1 cycle1 held clk d11 dn11 vdd vss ibd_dxor2_1
Xyn_a_bn_charged charge low low held clk d12 dn12 vdd vss ibd_dxor2_1
* Held dy_n, A_N and B high: dy discharges through nb, dy_n sits on nb_n
Xyn_an_b_held low both both low clk d13 dn13 vdd vss ibd_dxor2_1
Xyn_an_b_own low both held cycle1 clk d14 dn14 vdd vss ibd_dxor2_1
Xyn_an_b_other cycle1 held held cycle1 clk d15 dn15 vdd vss ibd_dxor2_1
Xyn_an_b_charged low charge held low clk d16 dn16 vdd vss ibd_dxor2_1

.control
* RESULT STATE
* A value stays at -1 unless its measure exists, so a missing node or source stops the run.
let value = -1
let keeper_y = -1
let keeper_y_n = -1
let margin_now = 0
let margin_least = 1e9
let droop_now = 0
let droop_most = -1
set margin_case = none
set droop_case = none

tran 2p $&stop

* KEEPER CURRENTS
meas tran keeper_now FIND i(Vkeep_y) AT=$&first
let keeper_y = keeper_now
unlet keeper_now
meas tran keeper_now FIND i(Vkeep_y_n) AT=$&first
let keeper_y_n = keeper_now
unlet keeper_now
if keeper_y le 0
  echo "keeper current of dy not measured"
  quit 1
end
if keeper_y_n le 0
  echo "keeper current of dy_n not measured"
  quit 1
end
let keeper_y_ua = keeper_y * 1e6
let keeper_y_n_ua = keeper_y_n * 1e6
echo "keeper_y_ua = $&keeper_y_ua"
echo "keeper_y_n_ua = $&keeper_y_n_ua"

* MARGIN OF EACH PATH
* The stack current is the keeper current less what the forcing source takes, and the margin is its
* ratio to the keeper current of the same rail.
foreach case y_a_bn y_an_b
  let value = -1
  meas tran net_now FIND i(Vforce_{$case}) AT=$&first
  let value = (keeper_y - net_now) / keeper_y
  unlet net_now
  if value lt 0
    echo "margin of path {$case} not measured"
    quit 1
  end
  let margin_now = value
  echo "margin_{$case} = $&margin_now"
  if margin_now lt margin_least
    let margin_least = margin_now
    set margin_case = $case
  end
end
foreach case yn_a_b yn_an_bn
  let value = -1
  meas tran net_now FIND i(Vforce_{$case}) AT=$&first
  let value = (keeper_y_n - net_now) / keeper_y_n
  unlet net_now
  if value lt 0
    echo "margin of path {$case} not measured"
    quit 1
  end
  let margin_now = value
  echo "margin_{$case} = $&margin_now"
  if margin_now lt margin_least
    let margin_least = margin_now
    set margin_case = $case
  end
end

* DROOP OF EACH HELD NODE
foreach case y_a_b_held y_a_b_own y_a_b_other y_a_b_charged y_an_bn_held y_an_bn_own y_an_bn_other y_an_bn_charged
  let value = -1
  meas tran low_now MIN v(x{$case}.dy) FROM=$&start TO=$&stop
  let value = low_now
  unlet low_now
  if value lt 0
    echo "held node of {$case} not measured"
    quit 1
  end
  let droop_now = 100 * (supply - value) / supply
  echo "droop_{$case}_pct = $&droop_now"
  if droop_now gt droop_most
    let droop_most = droop_now
    set droop_case = $case
  end
end
foreach case yn_a_bn_held yn_a_bn_own yn_a_bn_other yn_a_bn_charged yn_an_b_held yn_an_b_own yn_an_b_other yn_an_b_charged
  let value = -1
  meas tran low_now MIN v(x{$case}.dy_n) FROM=$&start TO=$&stop
  let value = low_now
  unlet low_now
  if value lt 0
    echo "held node of {$case} not measured"
    quit 1
  end
  let droop_now = 100 * (supply - value) / supply
  echo "droop_{$case}_pct = $&droop_now"
  if droop_now gt droop_most
    let droop_most = droop_now
    set droop_case = $case
  end
end

* RESULT
* The least margin and the greatest droop count, and the first case named keeps a tie.
let margin = margin_least
let droop_pct = droop_most
echo "margin = $&margin"
echo "margin worst case: $margin_case"
echo "droop_pct = $&droop_pct"
echo "droop worst case: $droop_case"
quit 0
.endc

.end
