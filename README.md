# ibdomino

ibdomino is a cell library and shuttle test row for IHP SG13G2 that measures skew-tolerant domino clocking
("Skew-Tolerant Domino Circuits", Harris and Horowitz) after extraction. Every layout is drawn by Python
generators (gdstk) from one rule table, `rules/sg13g2.toml`, and one row template, `rules/template.toml`.

## Cells

The row is 5.04 um high (twelve Metal1 tracks of 0.42 um) on the site `ibd_site`, 0.48 x 5.04 um.
VSS and VDD run on Metal1 along the lower and upper edges, and every cell with a transistor carries its
own ntap1 and ptap1 under the rails. Pins are on Metal1, and each offers a Via1 landing on a Metal2
track at x = 0.24 + 0.48 k. The cells draw no Metal2.

| cell | function | sites | size (um) | area (um2) |
|---|---|---|---|---|
| `ibd_inv_4` | Y = !A, two fingers, Wn 2 x 1.30 um, Wp 2 x 1.94 um | 4 | 1.92 x 5.04 | 9.68 |
| `ibd_dand2_1` | footed domino Y = A & B, evaluated while CLK is high (see below) | 8 | 3.84 x 5.04 | 19.35 |
| `ibd_dor2_1` | footed domino Y = A \| B, evaluated while CLK is high (see below) | 8 | 3.84 x 5.04 | 19.35 |
| `ibd_dxor2_1` | dual-rail domino Y = (A & B_N) \| (A_N & B), Y_N = (A & B) \| (A_N & B_N) (see below) | 19 | 9.12 x 5.04 | 45.96 |
| `ibd_dff2_1` | Q0 and Q1 take D0 and D1 on the rising CLK, one local clock inverter (see below) | 27 | 12.96 x 5.04 | 65.32 |
| `ibd_plat_1` | pulsed latch, Q follows D while P is high and holds while P is low (see below) | 9 | 4.32 x 5.04 | 21.77 |
| `ibd_tap_1` | ntap1 and ptap1 only | 2 | 0.96 x 5.04 | 4.84 |
| `ibd_fill_1` | rails and wells, no device | 1 | 0.48 x 5.04 | 2.42 |

Areas are the `CELL.area_um2` figures of `signoff run signoff/ibdomino.toml` at commit c65e3b6 (the
inverter, tap and fill), 739ffa4 (`ibd_dand2_1`), d1234a1 (`ibd_dor2_1`), d7ced90 (`ibd_dxor2_1`), 2b97f88 (`ibd_dff2_1`) and d04504c (`ibd_plat_1`), the
last commits that changed their shapes. The kit's sg13g2_inv_4 is 2.88 x 3.78 um (10.89 um2), its
sg13g2_and2_1 is 2.40 x 3.78 um (9.07 um2), its sg13g2_or2_1 is 2.40 x 3.78 um (9.07 um2), its sg13g2_xor2_1 is 14.52 um2 and its
sg13g2_dfrbpq_1, a single flip-flop with reset, is 48.99 um2, and its latch sg13g2_dlhq_1 is 30.84 um2.

### Domino gates

`ibd_dand2_1` and `ibd_dor2_1` are drawn by `ibdomino/layout/domino.py` from a list of branches, each a
series stack of inputs listed from the foot upwards, and the device sizes. The AND2 is one branch (B, A)
and the OR2 two branches (A) and (B). The OR2's precharge device is wider, because with both inputs held
high its precharge also charges the foot's drain through two devices (see `doc/study.md`).

| device | gate | W / L (um) |
|---|---|---|
| foot (NMOS at VSS) | CLK | 0.95 / 0.13 |
| input NMOS: B then A in series (AND2), A and B in parallel (OR2) | A, B | 0.95 / 0.13 each |
| precharge PMOS | CLK | 0.4 / 0.13 (AND2), 0.5 / 0.13 (OR2) |
| keeper PMOS, `dyn` to VDD | Y | 0.3 / 0.18 |
| keeper NMOS, `dyn` to the foot's drain (`n2` in the AND2, `n1` in the OR2) | Y | 0.3 / 0.13 |
| output inverter | dynamic node `dyn` | N 0.35 / 0.13, P 0.95 / 0.13 |

The keeper is a full keeper. Once Y has risen, its NMOS holds `dyn` low through the foot, so an input that
falls while CLK is still high cannot leave `dyn` part-way down. With a PMOS keeper only, a gate whose input
precharged during its own evaluation kept `dyn` part-way down, precharged sooner, and cut the evaluation of
the next gate shorter still, so a chain of AND2s one gate a phase needed a positive phase overlap (see
`doc/study.md`). The NMOS is footed, so it does not fight the precharge.

NMOS Activ sits at the bottom of its band and PMOS Activ at the top, so the 2.3 um or so between them holds
two rows of gate pads and the Metal1 that joins the halves. Right of the foot the branches run alternately
up, from the foot's drain to `dyn`, and down, so that each diffusion contact serves two branches, and the
keeper NMOS closes the row as the last branch on Activ of its own width. Inputs in series sit at the split
pitch of 0.48 um, and a contact between two fingers takes the contacted pitch of 0.51 um. The foot's drain
contacts sit in one row at the bottom of the NMOS band, joined by a Metal1 jumper, and the `dyn` contacts
start above it. Every input pad sits on a Metal2 track and is its own pin landing. An input beside a `dyn`
contact has its pad in the upper row, above the `dyn` bar, and the other pads use the lower row.

| | AND2 | OR2 |
|---|---|---|
| NMOS row, left to right | VSS, CLK, `n2`, B, A, `dyn`, keeper, `n2` | VSS, CLK, `n1`, A, `dyn`, B, `n1`, keeper, `dyn` |
| lower pad row | CLK, B, keeper NMOS | CLK |
| upper pad row | A | A, B, keeper NMOS |
| precharge drain | over the foot's drain | over the VSS contact, clear of A's pad |

In the AND2 the keeper NMOS ends on the foot's drain, so its pad sits in the lower row, joined to the
output's drains by a bar. In the OR2 it ends on `dyn`, whose strip blocks that bar, so its pad sits in the
upper row and rises to the output bar. The OR2's A pad would meet the precharge drain's strip, so the
precharge device takes its drain on the VSS side of the clock finger. The output bar offers four landings.
The keeper PMOS has its own Activ, because it is narrower than the precharge device beside it.

Wider gates (AND4, OR3, OR4, or an AND-OR of the branches (B, A) and (C)) come from the same generator, and
its tests draw them. An input whose contacted pitch would leave its pad short of a track moves on to the
next track.

### Dual-rail XOR2

`ibd_dxor2_1` is a DCVS domino gate: two dynamic nodes over one foot, each with its own precharge, full
keeper and high-skew output inverter. Its inputs are dual-rail and monotonic, and its outputs are written
on the rails, Y = (A & B_N) | (A_N & B) and Y_N = (A & B) | (A_N & B_N). Both rails of a pair are low
while they precharge, and at most one of them rises. With both rails of a pair low neither output rises,
and a pair with both rails high is no data (the Verilog model drives both outputs to x until CLK falls).

| device | gate | W / L (um) |
|---|---|---|
| foot, VSS to `n2` | CLK | 0.98 / 0.13 |
| `n2` to `nb`, `n2` to `nb_n` | B, B_N | 0.98 / 0.13 each |
| `nb` to `dy`, `nb_n` to `dy_n` | A_N | 0.98 / 0.13 each |
| `nb` to `dy_n`, `nb_n` to `dy` | A | 0.98 / 0.13 each |
| precharge PMOS of `dy` and of `dy_n` | CLK | 0.6 / 0.13 each |
| keeper PMOS and NMOS of `dy` (`dy_n`) | Y (Y_N) | P 0.3 / 0.18, N 0.3 / 0.13 to `n2` |
| output inverters, `dy` to Y and `dy_n` to Y_N | `dy`, `dy_n` | N 0.55 / 0.13, P 1.5 / 0.13 |

Every path from a dynamic node to VSS is three high, as in the AND2. The XOR2's rails drive A pins of
other dual-rail gates, each the gate of two tree devices, so its precharge devices and output inverters
are larger than the AND2's. With the AND2's sizes (0.5 um precharge, inverter N 0.35 um and P 0.95 um)
the `dxor2` bench gave a t_prech of 5.01 FO4 at tt against the limit of 4.2. A 0.7 um precharge with a
N 0.6 / P 1.3 um inverter met t_prech (3.65 FO4) but left t_hold at +0.08 FO4 at tt and +0.16 at ss.
Of three sizings run on the full bench at both corners (precharge 0.6 or 0.65 um, inverter N 0.55 or
0.6 um, P 1.5 um), the one below leaves the most margin on the nearer of the two limits. The layout comes from
`ibdomino/layout/dcvs.py` and is 19 sites wide. The tree runs in two strips of Activ,

    VSS |CLK| n2 |B| nb |A_N| dy |A| nb_n |B_N| n2      nb |A| dy_n |A_N| nb_n

so the A and A_N fingers nest (A_N, A, A, A_N) and are joined by two poly bars over the tree, A inside
A_N, with the clock bar above both. `nb` and `nb_n` each appear twice and `n2` runs out to the right
keeper, so the tree is 0.98 um wide and holds three rows of contacts, each carrying one of them under
the others: `n2` in the lowest row, `nb` in the middle row, and `nb_n` in the top row, which steps down
to the middle row between the second `nb` contact and `dy_n`. That step moves `dy_n`'s contact 0.27 um
away from its A finger. The dynamic nodes are contacted in the top row only and rise to their lanes, so
each contact of the tree is a single contact. Each rail has its output inverter at the cell's edge, its
keeper NMOS and PMOS on one vertical line of poly, and its precharge inside them. The left precharge
shares the foot's finger. The clock, B and B_N pads sit in the lower row of the channel on Metal2 tracks,
A and A_N each on a free track over its bar, and Y and Y_N on the track over their drain columns.

The figures below are `signoff run signoff/ibdomino.toml` and `signoff run signoff/ibdomino_keeper.toml` on
the extracted cell at d7ced90. The area is 3.17 times that of the kit's sg13g2_xor2_1 (14.52 um2), a static
single-rail gate.

| figure | tt | ss | limit |
|---|---|---|---|
| t_prech, slower rail (Y_N, A and B held high, slow edge) | 4.065 FO4 | 3.834 FO4 | at most 4.2 |
| t_hold, larger rail (Y, A and B_N fallen early, sharp edge) | -0.117 FO4 | -0.065 FO4 | -4.2 to 0 |
| lowest held node under charge sharing (Y_N held, A onto `nb`) | 86.07 % of VDD | 85.57 % of VDD | at least 90 %, not met |
| stack over keeper current, least path | | | at least 1.5, met with 2.39 (least at sf, -40 C) |
| droop of the held node beside a discharged inner node | | | at most 10 %, 12.7 to 15.3 %, not met (worst at fs, 125 C) |

The two rows that are not met stand in `signoff/pending`. The inner nodes `nb` and `nb_n` have no
precharge of their own, so a node left low by the last evaluation shares charge with a held dynamic node.

### Two-bit flip-flop

`ibd_dff2_1` is drawn by `ibdomino/layout/flop.py`. The two bits are mirror images on both sides of one
local clock inverter (CLK to `clkn`, two fingers), and every device but the output inverters sits in one
NMOS and one PMOS strip that runs through the whole cell.

| stage of each bit | gates | open or closed |
|---|---|---|
| master input, clocked inverter D to `mn` | D, then CLK (P) and `clkn` (N) next to `mn` | open while CLK is low |
| master loop, inverter `mn` to `m` and clocked inverter `m` to `mn` | `mn`; `m`, then `clkn` (P) and CLK (N) | closed while CLK is high |
| pass gate `m` to `s` | CLK (N), `clkn` (P) | open while CLK is high |
| slave loop, inverter `s` to `sn` and clocked inverter `sn` to `s` | `s`; `sn`, then CLK (P) and `clkn` (N) | closed while CLK is low |
| output inverter `sn` to Q | `sn` | |

The strips' devices are N 0.4 um and P 0.6 um wide, the output inverter's N 0.5 um and P 0.78 um, all at
L = 0.13 um. The cell uses only poly and Metal1, so the channel between the strips holds seven levels. Three
clock tracks run in the middle, `clkn` below and above CLK, so that every split clock finger can take the
lower pad on its NMOS part and the upper pad on its PMOS part without the two crossing. The `clkn` tracks
are joined beyond the end of the CLK track on each side. Above and below the clock tracks, two data levels
on each side carry every node from its drains to pads on the gate it drives, so a node's NMOS and PMOS
drains meet through that gate's poly. The D pins land on the first Metal2 track beyond their finger, CLK
lands on the centre track and each Q on the track nearest its drains.

The figures below are read from the committed Liberty, which `make library` wrote at commit 0583a39 and the
`rebuilt` check of the `.ci/run` of a clean clone of that commit matched. Clock to Q is at 0.06 ns and 5 fF,
setup and hold at 0.16 ns on both pins. The clock energy is one cycle with the data unchanged, the CLK pin
charged once plus the CLK internal energy, per bit. The kit's figures are those of its Liberty at tt.

| figure | tt | ss | sg13g2_dfrbpq_1 |
|---|---|---|---|
| clock to Q, rise / fall | 221 / 160 ps | 347 / 248 ps | |
| setup, D rising / falling | 86 / 230 ps | 133 / 320 ps | |
| hold, D rising / falling | -16 / -180 ps | -12 / -230 ps | |
| least CLK pulse, high / low | 429 / 393 ps | 619 / 566 ps | |
| CLK capacitance per bit | 6.82 fF | 6.70 fF | 2.77 fF |
| clock energy per bit | 19.5 fJ | 15.9 fJ | |
| area per bit | 32.66 um2 | | 48.99 um2, with reset |

The CLK pin drives four clocked gates in each bit directly, as well as the local inverter, so its
capacitance per bit is 2.5 times the kit flop's, whose pin sees only its own clock buffer. The Metal1 clock
tracks add about 4 fF of it, half of which is the coupling to the `clkn` tracks that swing the other way.
`ibdomino.hand` estimates 12.9 fF on CLK and 18.1 fJ per bit from the gates, the inverter and those tracks
(with the Metal1 coefficients of the kit's extraction rules), 0.94 and 0.93 times the simulated figures.

### Pulsed latch

`ibd_plat_1` takes D while the pulse P is high and holds it statically while P is low. It feeds the first
domino gate of a pipeline from static logic, and P must end before that gate evaluates, so that its input
is stable for the whole evaluation (section VIII of "Skew-Tolerant Domino Circuits"). The library is clocked
between the generator's fastest clock and 100 ns, and a stopped clock is not supported.

| stage | gates | open or closed |
|---|---|---|
| local inverter P to `pn` | P | |
| input stage, clocked inverter D to `x` | D, then P (N) and `pn` (P) next to `x` | open while P is high |
| feedback, clocked inverter Q to `x` | Q, then `pn` (N) and P (P) next to `x` | closed while P is low |
| output inverter `x` to Q | `x` | |

`ibdomino/layout/latch.py` draws the flip-flop's master stage with its local inverter and the clock senses
swapped, in one strip of N 0.5 um and P 0.75 um devices, with the output inverter (N 0.8 um, P 1.2 um) on
Activ of its own. Five channel levels carry the D pad, `pn` below and above the P track, and the node `x`,
whose NMOS and PMOS drains meet through pads on the output inverter's poly. P drives the local inverter and
one half of each clocked finger and D only the data finger, so the planted fault `plat_d_p_swap`, which
swaps the two nets in the generator, changes the netlist that `lvs` compares.

The figures below are read from the Liberty committed at d04504c, which the `rebuilt` check of a clean-clone
`.ci/run` of that commit compared with a fresh characterisation. FO4 load is
four D pins (7.76 fF at tt, 7.46 fF at ss), read between the table's loads at a D slew of 0.06 ns. Setup and
hold are at the middle point (0.16 ns on both pins), and the least P width is given at each P slew of the
constraint grid.

| figure | tt | ss | goal |
|---|---|---|---|
| D to Q at FO4 load, rise / fall | 128.2 / 144.8 ps (2.49 FO4) | 195.8 / 219.4 ps (2.42 FO4) | at most 1.5 FO4, not met |
| P to Q at FO4 load and 0.06 ns, rise / fall | 114.7 / 170.7 ps | 172.9 / 259.7 ps | |
| setup to falling P, D rising / falling | 211 / 117 ps | 270 / 168 ps | |
| hold to falling P, D rising / falling | -156 / -66 ps | -203 / -98 ps | |
| least P high width at 0.02 / 0.16 / 1.0 ns | 128 / 188 / 436 ps | 207 / 246 / 621 ps | at most 2 FO4, 2.20 FO4 at 0.02 ns, not met |
| D / P capacitance | 1.94 / 4.88 fF | 1.87 / 4.76 fF | |
| leakage, Q low / Q high | 153 / 145 pW | 682 / 807 pW | |
| area | 21.77 um2 | | 0.71 of sg13g2_dlhq_1 (30.84 um2) |

The Liberty's `min_pulse_width_high` is the 1.0 ns figure, the greatest over the grid. Both stages of the
data path are near one FO4 each, and on the schematic no strip size from 0.4 / 0.6 to 0.6 / 0.9 um with
an output inverter from 0.6 / 0.9 to 1.0 / 1.5 um brought D to Q below 2.5 FO4 at tt, so sizing alone does
not reach the D to Q goal. The two missed goals stand in `signoff/pending`. On the schematic, a P pulse of
2 FO4 needs D held about 22 ps (tt) after P falls when D rises from a stored 0, because `pn` lags P, and
a pulse of 4 FO4 needs no hold.

| view | path |
|---|---|
| layout | `build/gds/CELL.gds` (built, never committed) |
| schematic | `schematic/CELL.spice` |
| Verilog | `verilog/CELL.v` (function from `verilog/model/CELL.v`, `specify` delays written by `ibdomino.verilog` from the tt Liberty, committed) |
| LEF | `lef/CELL.lef`, `lef/ibd_site.lef` (written by `ibdomino.lef`, committed) |
| Liberty | `lib/ibdomino_tt_1p20V_25C.lib`, `lib/ibdomino_ss_1p08V_125C.lib` (written by `ibdomino.characterise`, committed) |

## Characterisation

`ibdomino.characterise` simulates the netlists that `signoff extract` writes to `build/extracted/`, with
the kit's ngspice models at each corner of `signoff/ibdomino.limits.toml`. The grid is in `lib/cells.toml`.

| item | how it is measured |
|---|---|
| delay, slew | 5 x 5 tables of input slew by output load, straight-ramp input, 50 % delay, 20 to 80 % slew, slowest side state |
| pin capacitance | input charge over a full edge divided by VDD, at 0.06 ns and the third load |
| internal energy | supply energy of each edge less leakage and, on a rising output, the load's C VDD^2 |
| leakage | VDD and the inputs held high, every input state, and their mean as the cell's figure |
| domino delay, slew | CLK to Y is one arc, whose rise is the evaluation and whose fall is the precharge, both taken in the slowest data state that evaluates (A and B high for the AND2; A, B or both high for the OR2). Each data input to Y is a rise-only arc (`combinational_rise`), with CLK high for 0.5 ns before the pin rises. Every run starts from the operating point with CLK low. |
| domino pin capacitance | a data pin's rise charge is taken as it evaluates, and its fall charge while CLK is low after the precharge |
| domino internal energy | CLK as above, and a data pin's `rise_power` only, because Y falls only through CLK |
| domino leakage | mean currents over the last microsecond of a 20 us transient in which CLK rises from the precharged state, so the dynamic node is where the keeper or the stack holds it |
| domino constraints | setup and hold of each data pin to either CLK edge, on 3 x 3 tables of data slew by clock slew at 0.02, 0.16 and 1 ns, and the least high and low CLK pulse widths, the greatest over those clock slews (see below) |
| flop clock to Q | a `rising_edge` arc of each Q on 5 x 5 tables of CLK slew by Q load. Every bit is in one transient: after a clock pulse that stores 0, each D rises in a window of its own, CLK rises (every Q rises), each D falls, CLK rises (every Q falls), and CLK rises once more with the data unchanged. |
| flop pin capacitance | CLK's from the edges that move no Q (the cell's figure, so a bit's share is half of it for two bits), and each D's from its own window while CLK is low |
| flop internal energy | CLK's own energy by slew from the edges that move no Q. Each Q arc takes its share of the supply energy beyond that of such an edge, less its load's C VDD^2 on a rising Q, and each D the energy of its own window. |
| flop leakage | four states, CLK low and high, each bit holding its data or the other level, over the last microsecond of a 20 us hold |
| flop constraints | setup and hold of each D, rising and falling, to the rising CLK on the 3 x 3 tables of the domino constraints, and the least CLK high and low pulse widths (see below) |
| latch | D to Q with the enable high as a `combinational` arc, enable to Q on its opening edge as a `rising_edge` arc by the flop's run, setup and hold of D to the closing edge (`setup_falling`, `hold_falling`) and the least enable high width by the flop's searches, the enable's capacitance and energy from its edges that move no Q, D's from its edges with the enable low (`when : "!P"`), and leakage in both stored states |

Each ngspice run has its own folder under `build/char/`, runs one thread, and a pool of workers as wide
as the cores the process may use runs them side by side. A failed measure, an unreadable value or a
missing netlist stops the run with its name. The `specify` delay of each arc is the table entry at the
second slew and the third load. A rise-only arc is written as an edge-sensitive path, such as
`(posedge A => (Y +: A)) = 0.140;`, and a flop's clock to Q as `(posedge CLK => (Q0 : D0)) = (0.221, 0.160);`,
whose data source is the `next_state` of the bit's `ff` group.

Each constraint is a bisection inside one ngspice run, with the output at the third load and the other data
inputs where the data pin alone decides Y (high for the AND2, low for the OR2). The run first tries both ends of its range and stops with "not bracketed" unless the low end
fails and the high end passes, then halves the range ten times and keeps the passing end. The middle grid
point searches from -0.5 to +0.5 ns (pulse widths from 0 to 1 ns), and each other point searches around the
middle point's result, widened by half the change of both ramps and 0.1 ns.

| Liberty | offset, 50 % to 50 % | passes when |
|---|---|---|
| `setup_rising`, `fall_constraint` | data falls, then CLK rises | Y stays below 10 % of VDD |
| `hold_rising`, `fall_constraint` | CLK rises, then data falls | Y reaches 90 % of VDD |
| `setup_falling`, `rise_constraint` | data rises, then CLK falls | Y reaches 90 % of VDD |
| `hold_falling`, `rise_constraint` | CLK falls, then data rises | Y stays below 10 % of VDD |
| `min_pulse_width_high` | CLK high, data high | Y reaches 90 % of VDD |
| `min_pulse_width_low` | CLK low after a full evaluation | Y falls below 10 % of VDD |

The hold of falling data to rising CLK is the cell's form of t_hold, because a domino input falls when the
gate that drives it precharges. Each `$setuphold` of the Verilog takes the middle entry of its setup and hold
tables, and `$width` takes the pulse widths.

A flop's bits are bisected in the same transients, each with its own offset parameter and bracket, and a
bit whose low end passes or whose high end fails stops the run. A reference probe comes first, with every offset
0.5 ns beyond its high end. A probe passes when each Q stands beyond 90 % of the level that it must take (below
10 % for a low) at its deadline and stays there to the end of the run. The deadline is the capturing clock
edge's 50 % point plus 1.1 times Q's delay to that level in the reference probe, so each constraint is where
clock to Q has grown by 10 %.

| Liberty | offset, 50 % to 50 % | Q must take |
|---|---|---|
| `setup_rising` | D moves, then CLK rises | the new level of D |
| `hold_rising` | CLK rises, then D moves | the level that D leaves |
| `min_pulse_width_high` | CLK high, after D has moved while CLK was low | the new level of D |
| `min_pulse_width_low` | CLK low, after D has moved while CLK was high | the new level of D |

A pulse width must serve every bit at once, and the bits store opposite levels. It is run again with the levels
swapped, and the Liberty figure is the greatest over both runs and the three clock slews. A flop's search halves
its range eight times, which resolves about 4 ps at the middle point, near ngspice's own scatter at the default
`reltol`. Every search probe, domino or flop, prints every 10 ps, which also bounds ngspice's time step. At a
finer step the tables moved by at most one halving (1.8 ps for `ibd_dand2_1` with a PMOS keeper only against
2 ps, 3.9 ps for `ibd_dff2_1` against 5 ps, at tt), for 1.6 to 2.5 times the run time.

signoff's `arcs` check does not simulate `min_pulse_width`, so `tests/test_pulse_widths.py` sweeps plain
transients of its own at tt from 0.6 to 1.2 times each Liberty width, at each clock slew of the grid, and
requires the greatest of the least working widths to lie between 0.8 and 1.1 times the Liberty figure.

## Routed block

`block/ibd_block.v` is a small structural netlist that uses every row cell. An `ibd_dff2_1` launches two
bits into `ibd_dand2_1` (its A through `ibd_plat_1`, whose P is the block port `p`) and `ibd_dor2_1`, which evaluate on a clock inverted by `ibd_inv_4`, and an
`ibd_dff2_1` for each captures its result. A four-stage chain and a node at fanout four of `ibd_inv_4` sit beside them.
`block/flow.tcl` places and routes it in OpenROAD on `ibd_site`, with `ibd_tap_1` at the row ends and
`ibd_fill_1` in every gap. `block/stream.py` merges the DEF with the cell GDS, and signoff's `routed`
check runs the kit's DRC and LVS on the result. `ibdomino.pin_tracks` checks that every pin landing of
every placed instance lies on a Metal2 track of the ODB, and `tests/test_block_models.py` runs the netlist
on the cell models in Icarus Verilog. `doc/block.md` describes the block.

## Use

| command | what it does |
|---|---|
| `make` | sets up the Python environment (`.venv`), builds the GDS and LEF of every cell, extracts them, writes the Liberty and Verilog into `build/`, and builds the routed block |
| `make block` | places and routes the block into `build/block/` (ODB, DEF, GDS), then checks its pin landings against the Metal2 tracks |
| `make picture` | draws the routed block into `doc/ibd_block.png` |
| `make study` | runs the timing calculator `ibdomino.skew` on the specification values of the last `signoff run signoff/ibdomino.toml`, and fails on a stale, incomplete or failed run (see `doc/study.md`) |
| `make test` | rebuilds the library and the block from source, runs the unit tests (some simulate the extracted netlists), runs `signoff run` on `signoff/ibdomino.toml`, then `make study`, then `signoff run` on `signoff/ibdomino_keeper.toml` |
| `make views` | copies freshly built LEF, Liberty and Verilog over the committed files |
| `make benchmark` | characterises the library on every core and then on two (`taskset -c 0,1`), printing the run count and wall time of each |

The project needs these tools on the PATH: `signoff` (the sign-off command, which runs the kit's KLayout
DRC, Magic and Netgen for LVS and extraction, and ngspice), `openroad`, `klayout`, `magic`, `netgen`,
`ngspice`, `iverilog` (for the tests of the domino model), GNU make, `patch` (for the tests), `taskset` (for `make benchmark` only) and Python 3.11 or newer. `PDK_ROOT` must hold `ihp-sg13g2`.

## Sign-off

`signoff run signoff/ibdomino.toml` judges the library. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which also holds every cell, structure, study item and fault of the plan that is not
built yet. `signoff/ibdomino.limits.toml` is the specification's locked part and is never edited here.

Beside the locked rows of `ibd_dand2_1` and `ibd_dor2_1`, the configuration holds a second measurement of t_hold,
`benches/dand2_chain.sp`, a token passed down five AND2s on four phases. The goal
`dand2_chain_less_pair_fo4` holds the chain's least overlap within 0.1 FO4 of the bench's t_hold at tt
(see `doc/study.md`).

`signoff run signoff/ibdomino_keeper.toml` judges the keepers of `ibd_dand2_1` and `ibd_dor2_1` at the
corners where they are weakest or leak most: tt, ss, sf at 1.08 V at -40 C and 125 C, and fs and ff at
1.32 V and 125 C.

| row | limit | bench |
|---|---|---|
| `dand2_keeper_margin` | stack current over the keeper PMOS's current, at least 1.5 | `benches/keeper.sp` |
| `dand2_keeper_droop` | droop of the held dynamic node for T/2 - d, at most 10 % of VDD | `benches/keeper.sp` |
| `dand2_hold_data` | Y after A falls while CLK is high, at least 90 % of VDD | `benches/dand2_hold_data.sp` |
| `dor2_keeper_margin` | stack current of one branch over the keeper PMOS's current, the lesser branch, at least 1.5 | `benches/dor2_keeper.sp` |
| `dor2_keeper_droop` | droop of the held dynamic node with A = B = 0 for T/2 - d, at most 10 % of VDD | `benches/dor2_keeper.sp` |
| `dor2_hold_data` | Y after A falls with B low while CLK is high, at least 90 % of VDD | `benches/dor2_hold_data.sp` |

Its limits are its own, since the specification's locked part names no such configuration.
