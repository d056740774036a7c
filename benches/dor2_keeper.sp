* Keeper of ibd_dor2_1: stack-to-keeper margin of each branch and droop of the held dynamic node

* CLOCK
* Period and d as in the keeper bench of ibd_dand2_1.
.param period = 100n
.param delay = 0.18n
.param float = {period/2 - delay}
.param edge = 50p
.param first = 0.5n
.param start = 2.5n
.param stop = {start + delay + float}

VDD vdd 0 {vdd}
VSS vss 0 0
VHIGH high 0 {vdd}
VLOW low 0 0

* MARGIN
* dyn is forced to VDD/2 and Y is held low, so the keeper is fully on. One instance turns on each
* branch, and the instance with both inputs off carries the keeper current alone.
VHALF half 0 {vdd/2}
XA1B0 high low high ya1b0 vdd vss ibd_dor2_1
VYA1B0 ya1b0 0 0
VA1B0 xa1b0.dyn half 0
XA0B1 low high high ya0b1 vdd vss ibd_dor2_1
VYA0B1 ya0b1 0 0
VA0B1 xa0b1.dyn half 0
XKEEP low low high ykeep vdd vss ibd_dor2_1
VYKEEP ykeep 0 0
VKEEP xkeep.dyn half 0

* DROOP
* A and B stay low through the held cycle in every instance, so both branches leak in parallel. The
* first cycle sets what n1 and Y hold when CLK rises again: XHELD held dyn as well, XEVALUATED
* discharged dyn and n1 through A, and XCHARGED raises A while CLK is low, which charges n1 through
* the A device before the foot empties it.
VCLK clk 0 PWL(0 0 {first} 0 {first + edge} {vdd} {first + 1n} {vdd} {first + 1n + edge} 0
+ {start} 0 {start + edge} {vdd} {stop} {vdd} {stop + edge} 0)
VEVAL eval 0 PWL(0 0 {first + 0.1n} 0 {first + 0.1n + edge} {vdd} {first + 1n} {vdd} {first + 1n + edge} 0)
VCHARGE charge 0 PWL(0 0 {first + 1.2n} 0 {first + 1.2n + edge} {vdd} {start - 0.2n} {vdd}
+ {start - 0.2n + edge} 0)
XHELD low low clk yheld vdd vss ibd_dor2_1
XEVALUATED eval low clk yevaluated vdd vss ibd_dor2_1
XCHARGED charge low clk ycharged vdd vss ibd_dor2_1

.tran 2p {stop + 0.5n}

* MEASURES
.meas tran keeper_a FIND i(VKEEP) AT={first}
.meas tran net_a1b0_a FIND i(VA1B0) AT={first}
.meas tran net_a0b1_a FIND i(VA0B1) AT={first}
.meas tran keeper_ua PARAM='keeper_a * 1e6'
.meas tran stack_a1b0_ua PARAM='(keeper_a - net_a1b0_a) * 1e6'
.meas tran stack_a0b1_ua PARAM='(keeper_a - net_a0b1_a) * 1e6'
.meas tran margin_a1b0 PARAM='(keeper_a - net_a1b0_a) / keeper_a'
.meas tran margin_a0b1 PARAM='(keeper_a - net_a0b1_a) / keeper_a'
.meas tran margin PARAM='min(margin_a1b0, margin_a0b1)'

.meas tran low_held MIN v(xheld.dyn) FROM={start} TO={stop}
.meas tran low_evaluated MIN v(xevaluated.dyn) FROM={start} TO={stop}
.meas tran low_charged MIN v(xcharged.dyn) FROM={start} TO={stop}
.meas tran droop_held_pct PARAM='100 * (vdd - low_held) / vdd'
.meas tran droop_evaluated_pct PARAM='100 * (vdd - low_evaluated) / vdd'
.meas tran droop_charged_pct PARAM='100 * (vdd - low_charged) / vdd'
.meas tran droop_pct PARAM='max(droop_held_pct, max(droop_evaluated_pct, droop_charged_pct))'

.end
