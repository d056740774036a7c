* ibd_dor2_1 keeps Y high when its input falls before CLK does

* CLOCK
* Period and d as in the keeper bench. A falls once Y is high and CLK stays high for the longest
* float after that, T/2 - d. B stays low, so both branches are open and only the NMOS half of the
* keeper holds dyn down. With B falling instead the same devices hold dyn, so A alone is run.
.param period = 100n
.param delay = 0.18n
.param edge = 50p
.param start = 0.5n
.param fall = {start + 1n}
.param stop = {fall + period/2 - delay}

VDD vdd 0 {vdd}
VSS vss 0 0
VLOW low 0 0

VCLK clk 0 PWL(0 0 {start} 0 {start + edge} {vdd} {stop} {vdd} {stop + edge} 0)
VA a 0 PWL(0 0 {start + edge} 0 {start + 2*edge} {vdd} {fall} {vdd} {fall + edge} 0)
XDUT a low clk y vdd vss ibd_dor2_1

* FANOUT OF FOUR DOMINO INPUTS
XLOAD1 y low low load1 vdd vss ibd_dor2_1
XLOAD2 y low low load2 vdd vss ibd_dor2_1
XLOAD3 y low low load3 vdd vss ibd_dor2_1
XLOAD4 y low low load4 vdd vss ibd_dor2_1

.tran 2p {stop + 0.5n}

* MEASURES
.meas tran y_low MIN v(y) FROM={fall} TO={stop}
.meas tran y_held_pct PARAM='100 * y_low / vdd'

.end
