* Keeper of ibd_dand2_1: stack-to-keeper margin and droop of the held dynamic node

* CLOCK
* The slowest clock is taken as 100 ns (10 MHz), and d, the delay of phases 2 and 4, as 3 FO4 at
* tt, a quarter of the 11.9 FO4 cycle of "Skew-Tolerant Domino Circuits". Raise period for a slower
* clock; the held node settles within a few ns, so the droop does not change with it.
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
* dyn is forced to VDD/2 and Y is held low, so the keeper is fully on. The instance with A off
* carries the keeper current alone, and the difference of the two is the stack current.
VHALF half 0 {vdd/2}
XEVAL high high high yeval vdd vss ibd_dand2_1
VYEVAL yeval 0 0
VEVAL xeval.dyn half 0
XKEEP low high high ykeep vdd vss ibd_dand2_1
VYKEEP ykeep 0 0
VKEEP xkeep.dyn half 0

* INVERTER THRESHOLD
* The ramp spans the whole run, slow enough for Y to follow the static transfer curve.
VRAMP ramp 0 PWL(0 0 {stop} {vdd})
XTHRESHOLD high high high ythreshold vdd vss ibd_dand2_1
VTHRESHOLD xthreshold.dyn ramp 0

* DROOP
* A first cycle with both inputs high empties n1 and n2, so the on input of the held cycle shares
* dyn's charge with a discharged node. The on input then stays high until CLK falls, which leaks
* more than an input that precharges d after CLK rises.
VCLK clk 0 PWL(0 0 {first} 0 {first + edge} {vdd} {first + 1n} {vdd} {first + 1n + edge} 0
+ {start} 0 {start + edge} {vdd} {stop} {vdd} {stop + edge} 0)
VON on 0 PWL(0 0 {first + 0.1n} 0 {first + 0.1n + edge} {vdd} {first + 1n} {vdd} {first + 1n + edge} 0
+ {start + edge} 0 {start + 2*edge} {vdd} {stop} {vdd} {stop + edge} 0)
VOFF off 0 PWL(0 0 {first + 0.1n} 0 {first + 0.1n + edge} {vdd} {first + 1n} {vdd} {first + 1n + edge} 0)
XONOFF on off clk yonoff vdd vss ibd_dand2_1
XOFFON off on clk yoffon vdd vss ibd_dand2_1

.tran 2p {stop + 0.5n}

* MEASURES
.meas tran keeper_a FIND i(VKEEP) AT={first}
.meas tran net_a FIND i(VEVAL) AT={first}
.meas tran keeper_ua PARAM='keeper_a * 1e6'
.meas tran stack_ua PARAM='(keeper_a - net_a) * 1e6'
.meas tran margin PARAM='(keeper_a - net_a) / keeper_a'
.meas tran threshold_v FIND v(ramp) WHEN v(ythreshold)=v(ramp)

.meas tran low_a1b0 MIN v(xonoff.dyn) FROM={start} TO={stop}
.meas tran low_a0b1 MIN v(xoffon.dyn) FROM={start} TO={stop}
.meas tran droop_a1b0_pct PARAM='100 * (vdd - low_a1b0) / vdd'
.meas tran droop_a0b1_pct PARAM='100 * (vdd - low_a0b1) / vdd'
.meas tran droop_pct PARAM='max(droop_a1b0_pct, droop_a0b1_pct)'

.end
