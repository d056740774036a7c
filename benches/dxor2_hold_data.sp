* ibd_dxor2_1 keeps its evaluated rail high when an input falls before CLK does

* CLOCK
* Period and d as in the keeper bench. The A rail of the path falls once the output is high and cuts
* the dynamic node from its path, so only the NMOS half of the keeper holds it down. CLK stays high for
* the longest float after that, T/2 - d. The two rails off the path stay low.
.param period = 100n
.param delay = 0.18n
.param edge = 50p
.param start = 0.5n
.param fall = {start + 1n}
.param stop = {fall + period/2 - delay}

.csparam supply = {vdd}
.csparam fall = {fall}
.csparam stop = {stop}

VDD vdd 0 {vdd}
VSS vss 0 0
VLOW low 0 0

VCLK clk 0 PWL(0 0 {start} 0 {start + edge} {vdd} {stop} {vdd} {stop + edge} 0)
VFALLS falls 0 PWL(0 0 {start + edge} 0 {start + 2*edge} {vdd} {fall} {vdd} {fall + edge} 0)
VSTAYS stays 0 PWL(0 0 {start + edge} 0 {start + 2*edge} {vdd} {stop} {vdd} {stop + edge} 0)

* CASES
* An instance is named by its evaluated rail and the high rails of A and B. On the schematic at ss the
* B rail falling instead of the A rail left every output 0.13 % of VDD higher, because the dynamic node
* then stays joined to its discharged inner node, so it is not a case of its own.
Xy_a_bn falls low low stays clk out_y_a_bn idle_y_a_bn vdd vss ibd_dxor2_1
Xy_an_b low falls stays low clk out_y_an_b idle_y_an_b vdd vss ibd_dxor2_1
Xyn_a_b falls low stays low clk idle_yn_a_b out_yn_a_b vdd vss ibd_dxor2_1
Xyn_an_bn low falls low stays clk idle_yn_an_bn out_yn_an_bn vdd vss ibd_dxor2_1

* FANOUT OF FOUR DOMINO INPUTS
* Each evaluated rail drives the A inputs of four precharging gates.
XLOAD1a out_y_a_bn low low low low load1a load1a_n vdd vss ibd_dxor2_1
XLOAD1b out_y_a_bn low low low low load1b load1b_n vdd vss ibd_dxor2_1
XLOAD1c out_y_a_bn low low low low load1c load1c_n vdd vss ibd_dxor2_1
XLOAD1d out_y_a_bn low low low low load1d load1d_n vdd vss ibd_dxor2_1
XLOAD2a out_y_an_b low low low low load2a load2a_n vdd vss ibd_dxor2_1
XLOAD2b out_y_an_b low low low low load2b load2b_n vdd vss ibd_dxor2_1
XLOAD2c out_y_an_b low low low low load2c load2c_n vdd vss ibd_dxor2_1
XLOAD2d out_y_an_b low low low low load2d load2d_n vdd vss ibd_dxor2_1
XLOAD3a out_yn_a_b low low low low load3a load3a_n vdd vss ibd_dxor2_1
XLOAD3b out_yn_a_b low low low low load3b load3b_n vdd vss ibd_dxor2_1
XLOAD3c out_yn_a_b low low low low load3c load3c_n vdd vss ibd_dxor2_1
XLOAD3d out_yn_a_b low low low low load3d load3d_n vdd vss ibd_dxor2_1
XLOAD4a out_yn_an_bn low low low low load4a load4a_n vdd vss ibd_dxor2_1
XLOAD4b out_yn_an_bn low low low low load4b load4b_n vdd vss ibd_dxor2_1
XLOAD4c out_yn_an_bn low low low low load4c load4c_n vdd vss ibd_dxor2_1
XLOAD4d out_yn_an_bn low low low low load4d load4d_n vdd vss ibd_dxor2_1

.control
* RESULT STATE
* level stays at -1 unless the measure of the output exists, so a missing node stops the run.
let level = -1
let held_now = 0
let held_least = 1e9
set held_case = none

tran 2p $&stop

* LOWEST OUTPUT OF EACH CASE
foreach case y_a_bn y_an_b yn_a_b yn_an_bn
  let level = -1
  meas tran out_low MIN v(out_{$case}) FROM=$&fall TO=$&stop
  let level = out_low
  unlet out_low
  if level lt 0
    echo "output of {$case} not measured"
    quit 1
  end
  let held_now = 100 * level / supply
  echo "y_held_{$case}_pct = $&held_now"
  if held_now lt held_least
    let held_least = held_now
    set held_case = $case
  end
end

* RESULT
* The lowest output counts, and the first case named keeps a tie.
let y_held_pct = held_least
echo "y_held_pct = $&y_held_pct"
echo "y_held worst case: $held_case"
quit 0
.endc

.end
