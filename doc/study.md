# ibdomino study: skew-tolerant domino on SG13G2

Skew-tolerant domino ("Skew-Tolerant Domino Circuits", Harris and Horowitz) clocks a domino pipeline with
N overlapping phases of period T. Each phase evaluates for t_e and precharges for t_p = T - t_e, and phase
k + 1 rises T/N after phase k, so adjacent phases overlap by t_e - T/N. Because the phases overlap, no
latch sits between them, and clock skew and time borrowing come out of the same overlap. The study
measures the two gate figures that set this budget, t_prech and t_hold, on the extracted `ibd_dand2_1`
and `ibd_dor2_1` at tt and ss, and turns them into the skew and borrowing that a four-phase pipeline of our cells
tolerates.

Every figure is given in FO4 delays of our own inverter, `ibd_inv_4`, so that it can be set beside the
paper's. This is the release 1 report. The four-phase generator, the rings and the race chain come in
later releases.

## Timing equations

`ibdomino.skew` implements four equations of the paper (sections IV to VII).

| equation | meaning | form |
|---|---|---|
| (1) | precharge window | t_p >= t_prech + t_skew |
| (2) | evaluation overlap | t_e >= T/N + t_skew + t_hold |
| (6) | time borrowing window | t_borrow = (N-1)/N T - t_hold - t_prech - t_skew_local - t_skew_global |
| (7) | race-through bound | t_skew_global < (N-1)/N T - t_e + t_cd |

With local clock domains (section V), (1) takes the local skew and (2) the global skew. The calculator
works in exact fractions of the decimal figures as written, so a waveform that meets a bound with
equality passes. It flags:
- a precharge window below t_prech + t_skew_local,
- an overlap below t_hold + t_skew_global, stating the skew it used (the same check runs on a list of
  phase overlaps, as the generator bench will print them),
- a global skew at or past the race-through bound of (7).

| command | what it does |
|---|---|
| `python -m ibdomino.skew paper` | the adder waveform, Fig. 7 and Fig. 10 of the paper |
| `python -m ibdomino.skew check --phases N --tp --te --tprech --thold [--local-skew --global-skew --tcd]` | checks one waveform against (1), (2) and (7) and prints what it leaves |
| `python -m ibdomino.skew overlaps --thold --skew OVERLAP ...` | checks each adjacent overlap against (2) |
| `make study` (`python -m ibdomino.skew study`) | the measured figures, their worst corners and the adder waveform on SG13G2, then the paper's figures |

A command exits 1 when it flags and 2 when its input cannot be used.

### Measured inputs

`make study` reads `build/signoff/ibdomino/spec/values.csv` and `report.json`, which
`signoff run signoff/ibdomino.toml` writes. It takes each quantity from the specification rows whose
figure it is (`fo4.fo4_ps`, `dand2.t_prech_fo4`, `dand2.t_hold_fo4`), leaving out stretch rows, and
refuses the run when:
- either file or the configuration is missing or cannot be parsed, or the run left the `spec` check out,
- a row that it reads is not met, lacks a value at a corner, holds a value at a corner that it does not
  name, holds a value that is not a plain decimal, or was measured on the schematic,
- the report's figure for a row is not among that row's values in the table (two different runs),
- the report lists no hash for the deck of a bench it reads or for the layout or schematic of a cell,
- a bench deck, cell layout or schematic that the run read has changed since (its sha256 differs from
  the report's) or is gone.

Changes to the configuration, the limits or the kit's models after the run are not detected, because the
report holds no hash of them.

For each quantity it picks the corner with the greatest value and names it. A greater FO4 is a slower
corner, a greater t_prech shortens every window, and a greater t_hold asks for more overlap. The worst
t_prech and the worst t_hold may come from different corners, and the waveform below is checked with
both, which no single corner reaches.

## FO4 unit

FO4 is the mean of the rise and fall delay (50 % to 50 %) of `ibd_inv_4` driving four copies of itself.
The bench `benches/fo4.sp` is a chain of five inverters, each loaded by the next stage and three side
copies, so that the measured stage (the third) sees input edges shaped by the chain and not by the
source. signoff runs it on the netlists of `signoff extract` at each corner.

| corner | `ibd_inv_4` FO4 (ps) | kit `sg13g2_inv_4` FO4 (ps) | ratio | specification bound (ps) |
|---|---|---|---|---|
| tt, 1.20 V, 25 C | 58.24 | 64.2 | 0.91 | 70.6 |
| ss, 1.08 V, 125 C | 90.80 | 100.8 | 0.90 | 110.9 |

- Our figures are `spec.fo4_tt` and `spec.fo4_ss` of `signoff run signoff/ibdomino.toml`, as `make study`
  prints them in the `.ci/run` of a clean clone of commit bab16c5.
- The kit's figures are those the specification gives for `sg13g2_inv_4`, extracted by `signoff extract`
  and measured on a five-stage FO4 chain. We have not run that chain here.
- `ibd_inv_4` is 9.68 um2 against 10.89 um2 for `sg13g2_inv_4`, and its input capacitance is 9.91 fF at
  tt against 11.2 fF in the kit's tt Liberty.

### Second method: ring oscillator

`benches/fo4_ring.sp` is a ring of seven `ibd_inv_4`, each stage loaded to fanout four as in the chain.
It starts from a fixed operating point, skips two cycles and times five. The stage delay is the period
over fourteen.

| corner | period (ps) | stage delay (ps) | chain FO4 (ps) | ring over chain |
|---|---|---|---|---|
| tt | 816.4 | 58.32 | 58.24 | 1.001 |
| ss | 1272.8 | 90.92 | 90.80 | 1.001 |

The tt stage delay is the stretch row `fo4_ring_tt` of the same signoff run, and the goal
`fo4_ring_over_chain` holds it within 10 % of the chain. The ss figure comes from
`signoff sim signoff/ibdomino.toml fo4_ring --corner ss` at c8657c1 and is not gated.

## Precharge and hold time of the domino AND2

`benches/dand2.sp` measures both on the extracted `ibd_dand2_1` and carries its own FO4 chain of
`ibd_inv_4`, built as the `fo4` bench, so that each figure is scaled by the FO4 of its own corner. A
first gate X1 drives a second gate X2, each output loaded by four domino inputs, and each figure is
taken in four cases: two input histories of X1 by two clock edges.

| case | X1's A and B | why |
|---|---|---|
| held | high until after the run | X1's precharge also charges the stack nodes, so Y falls late |
| early | fall T/4 before X1's clock falls, as outputs of the phase before do | only the dynamic node charges, so Y falls soonest |

Inputs that fall together with X1's clock give a t_hold between the two cases. The sharp edge is the
least slew of the library's grid, 20 ps from 20 to 80 %. The slow edge is 100 ps, which is what a drive-8
stage gives at ss into twice the plan's phase load: two `ibd_inv_4` in parallel driving 32 CLK pins of
`ibd_dand2_1` and 20 fF of Metal2 rise in 106 ps, and in 58 ps into the plan's 16 pins and 10 fF. This
stands for the clock cells until `ibd_clkbuf_8` and `ibd_clkgen4` exist.

- t_prech is the time from X1's clock falling through 50 % to its Y falling through 0.30 V. That level is
  0.1 V below the lowest short-channel VTN of the SG13G2 Process Specification (VTN015x013, 0.40 V,
  section 2.1), where the A devices of the driven gates are off. They are 0.95 um wide, between the
  0.15 um and 10 um devices of that table, so the lower of the two minima bounds them.
- t_hold is the least overlap of X1's falling clock and X2's rising clock for which X2's output peaks
  above 90 % of VDD. The search runs from -T/4 to +T/4 with T = 2 ns, requires the low end to fail and
  the high end to pass, and halves the range ten times, to 0.98 ps. Each clock is a single pulse, so a
  late second clock cannot catch a second evaluation.
- Each reported figure is the greatest of the four cases, and the bench names the case.

| corner | FO4 (ps) | t_prech (FO4) | t_prech (ps) | its case | t_hold (FO4) | t_hold (ps) | its case |
|---|---|---|---|---|---|---|---|
| tt, 1.20 V, 25 C | 58.24 | 4.024 | 234.4 | held, slow edge | -0.252 | -14.6 | early, sharp edge |
| ss, 1.08 V, 125 C | 90.80 | 3.813 | 346.2 | held, slow edge | -0.226 | -20.5 | early, sharp edge |
| worst | ss | tt | | | ss | | |

| figure (ps) | held, sharp | held, slow | early, sharp | early, slow |
|---|---|---|---|---|
| t_prech, tt | 200.1 | 234.4 | 179.1 | 213.5 |
| t_prech, ss | 311.2 | 346.2 | 280.0 | 315.2 |
| t_hold, tt | -31.2 | -43.9 | -14.6 | -26.4 |
| t_hold, ss | -44.9 | -52.7 | -20.5 | -28.3 |

The slow edge lengthens t_prech by about 35 ps at both corners, as section VII of the paper expects, but
it shortens t_hold, so the sharp edge sets t_hold. The locked rows
`dand2_t_prech` (at most 4.2 FO4) and `dand2_t_hold` (-4.2 to 0 FO4) both pass.

At sf, 1.08 V, -40 C, which is not a corner of these rows, t_hold of the AND2 is positive (early inputs,
sharp edge), so a phase overlap there must exceed the skew.

### Second method: a chain on four phases

`benches/dand2_chain.sp` passes a token through five `ibd_dand2_1`, one gate a phase, on four ideal phases
of period 4 ns that overlap each other by the same amount, phase 4 and phase 1 of the next cycle included.
Each output drives four domino inputs. The least overlap at which the fifth output still rises above 90 %
of VDD is found by the same bracketed search from -T/8 to +T/8, at both edges.

| corner | chain, sharp (ps) | chain, slow (ps) | chain (FO4) | pair (FO4) | chain less pair (FO4) |
|---|---|---|---|---|---|
| tt | -20.5 | -33.2 | -0.352 | -0.252 | -0.101 |
| ss | -28.3 | -36.1 | -0.312 | -0.226 | -0.086 |

The pair is the stricter method at both corners. Its second gate drives four gates that evaluate on the
same clock, which slows its rise. With those loads on a low clock the pair gives -16.6 ps at tt, so the
loads account for 2 ps of the 5.9 ps. The rest is not separated. The pair asks for 90 % of VDD after one
stage and the chain after five. The goal `dand2_chain_less_pair_fo4` asks for agreement within
0.1 FO4 and misses it at tt by 0.001 FO4, so it stands in `signoff/pending`.

The chain also found a weakness of the first design, which had a PMOS keeper only. In a chain at the
pair's t_hold, an input fell while its gate was still evaluating and left the dynamic node part-way down.
That gate then precharged sooner and cut the next gate's evaluation shorter, so the loss grew down the
chain. The pair's early case does not show this, because its ideal inputs let the first gate discharge
fully.

| layout | pair t_hold, tt | pair t_hold, ss | chain, tt | chain, ss |
|---|---|---|---|---|
| PMOS keeper only | -10.7 ps (-0.184 FO4) | -14.6 ps (-0.161 FO4) | +15.6 ps (+0.268 FO4) | +26.4 ps (+0.290 FO4) |
| full keeper | -14.6 ps (-0.252 FO4) | -20.5 ps (-0.226 FO4) | -20.5 ps (-0.352 FO4) | -28.3 ps (-0.312 FO4) |

A pipeline of the first design needed a positive overlap, against the locked bound of 0. The cell now has
a full keeper. Its NMOS (0.3 um) runs from the dynamic node to the foot's drain and is gated by Y, so once
Y has risen it holds the node low through the foot, and it is off during the precharge. The output NMOS
went from 0.3 to 0.35 um to win back part of the precharge time. The cell grew from 7 to 8 sites
(16.93 to 19.35 um2), and t_prech grew from 3.808 to 4.024 FO4 at tt. Sizes alone (a wider stack, a
narrower precharge device, a weaker PMOS keeper, a narrower output NMOS) were tried on the schematic
first, and each moved the chain too little for the t_prech that it cost.

### Checks of the bench

- `ibdomino/hand.py` estimates t_prech from the process specification's saturation currents and
  junction and overlap capacitances, as the precharge PMOS charging the dynamic node to VDD/2 and then
  the output NMOS pulling Y down to 0.30 V (94.5 ps and 75.6 ps, 170.1 ps in all at 1.2 V). It has no
  clock edge, so it is set beside the held case at the sharp edge, 200.1 ps at tt, 1.18 times the
  estimate. `tests/test_hand.py` bounds the ratio to 0.7 to 1.4.
- `tests/test_prech_level.py` reads the level from an excerpt of section 2.1 of the process
  specification and fails on any other level or on a t_prech measure that moves to another clock, node
  or level. On a stand-in whose Y falls with a 100 ps time constant it checks the measured t_prech
  against 100 ps x ln(1.2 / 0.30).
- `tests/test_dand2_bench.py` runs the probe of the search at tt at fixed overlaps one and ten search
  steps either side of the searched t_hold, in the case that the bench named. The two below fail and the
  two above pass. `tests/test_dand2_chain.py` runs the chain's search on stand-in cells.
- The figures of the full-keeper layout are `signoff run signoff/ibdomino.toml` and
  `signoff sim signoff/ibdomino.toml dand2_chain --corner ss` at 739ffa4. Those of the first layout are
  `signoff sim signoff/ibdomino.toml dand2` and `dand2_chain` at tt and ss on the layout of 5b68a90 with
  the benches and configuration of 739ffa4. The pair with low-clock loads is a copy of the bench with the
  CLK pins of X3a to X3d on VSS, run at tt at 739ffa4.

## Precharge and hold time of the domino OR2

`benches/dor2.sp` measures `ibd_dor2_1` as `dand2` measures the AND2: its own FO4 chain, a first gate X1
driving a second gate X2, four domino loads on each output, the same levels, search and clock edges. A
and B of X1 share one input history, and the same four cases are run.

- The slower precharge comes with A and B held high. Both input devices then connect the foot's drain
  `n1` to `dyn`, so the precharge device charges `n1` with `dyn` through two parallel channels, and Y
  falls last. With one input held and the other low, `n1` charges through one channel, and t_prech lies
  between the two histories.
- The worse t_hold comes with the inputs fallen before X1's clock falls. `dyn` and `n1` are then held low
  through the keeper NMOS and the foot, only `dyn` and the keeper's side of `n1` charge, Y falls soonest,
  and X2 has the least time to evaluate. One input falling early leaves X1 in the same state as both, and
  gave the same figures.
- As for the AND2, the slow edge lengthens t_prech by about 34 ps and shortens t_hold, so t_prech is taken
  at the slow edge and t_hold at the sharp one.

| corner | FO4 (ps) | t_prech (FO4) | t_prech (ps) | its case | t_hold (FO4) | t_hold (ps) | its case |
|---|---|---|---|---|---|---|---|
| tt, 1.20 V, 25 C | 58.24 | 3.837 | 223.5 | held, slow edge | -0.419 | -24.4 | early, sharp edge |
| ss, 1.08 V, 125 C | 90.80 | 3.621 | 328.8 | held, slow edge | -0.376 | -34.2 | early, sharp edge |

| figure (ps) | held, sharp | held, slow | early, sharp | early, slow |
|---|---|---|---|---|
| t_prech, tt | 189.5 | 223.5 | 177.8 | 211.7 |
| t_prech, ss | 294.1 | 328.8 | 276.9 | 311.8 |
| t_hold, tt | -36.1 | -47.9 | -24.4 | -36.1 |
| t_hold, ss | -50.8 | -58.6 | -34.2 | -42.0 |

With one input held, the held cases gave t_prech 185.2 and 219.2 ps and t_hold -32.2 and -43.9 ps at tt,
and 288.2 and 322.9 ps, -45.9 and -53.7 ps at ss, between the two histories.

The OR2 first had the AND2's 0.4 um precharge device. Its held case at the slow edge then took 245.0 ps at
tt, 4.206 FO4 against the locked bound of 4.2, 10.6 ps more than the AND2, because of the second channel
onto `n1`. A 0.5 um device brought it to 3.837 FO4 and costs about 0.25 fF (10 %) on the CLK pin. The locked
rows `dor2_t_prech` and `dor2_t_hold` pass at both corners. Both OR2 figures lie inside the AND2's, so
the calculator below keeps the AND2's t_prech and t_hold.

The hand estimate of `ibdomino/hand.py` counts each branch's drain and channel on the dynamic node. The
OR2 moves one end of 0.95 um from the stack onto `dyn`, and its wider precharge device gives 76.2 ps for
the dynamic node and 75.6 ps for the output, 151.8 ps in all. The held case at the sharp edge, 189.5 ps at
tt, is 1.25 times that.

| keeper row (`signoff/ibdomino_keeper.toml`) | state | limit | least or worst | corner |
|---|---|---|---|---|
| `dor2_keeper_margin` | one branch on, `dyn` at VDD/2, Y low, the lesser of A and B | at least 1.5 | 3.37 | sf, 1.08 V, -40 C |
| `dor2_keeper_droop` | CLK high, A = B = 0, held for T/2 - d, worst of three earlier cycles | at most 10 % | 0.013 % | fs, 1.32 V, 125 C |
| `dor2_hold_data` | A falls with B low while CLK is high, four domino loads | at least 90 % | 99.62 % | ss |

Both off branches leak in parallel in the droop state, as finding C4 expects, but the two 0.95 um devices
leak far less than the PMOS keeper supplies, and the OR2 shares no charge while it holds, so the droop
stays far below the AND2's.

The figures are `signoff run signoff/ibdomino.toml` and `signoff run signoff/ibdomino_keeper.toml` at
d1234a1. Those of the 0.4 um precharge device are `signoff sim signoff/ibdomino.toml dor2` on the layout of
d1234a1 with that device, and those with one input held come from a copy of the bench with B of X1 on VSS,
run at d1234a1.

## The paper's figures

`python -m ibdomino.skew paper` recomputes three figures of the paper. They are a comparison only and
gate nothing, but the unit tests hold the calculator to them.

The adder self-bypass waveform of section IX has N = 4, t_p = 5.2 and t_e = 6.7 (T = 11.9), built for
t_prech = 4.2 and a local skew of 1, with t_hold taken as 0. Equation (6) gives a global skew plus
borrow of 3.725, which the paper prints as 3.7, and the waveform meets (1) with equality. The
race-through bound (7) on the same waveform is 2.225 + t_cd.

Fig. 7 takes one skew for (1) and (2), so that t_skew_max = ((N-1)/N T - t_hold - t_prech) / 2, with
T = 16, t_prech = 4 and t_hold = 0. The paper's 4.66 at N = 6 is 4.667 cut to two places. The text copy
of the paper lost the division by two in equation (3), and Fig. 7 confirms it.

| N | t_skew_max | paper | t_p | paper |
|---|---|---|---|---|
| 2 | 2.000 | 2 | 6.000 | 6 |
| 3 | 3.333 | 3.33 | 7.333 | 7.33 |
| 4 | 4.000 | 4 | 8.000 | 8 |
| 6 | 4.667 | 4.66 | 8.667 | 8.66 |
| 8 | 5.000 | 5 | 9.000 | 9 |

Fig. 10 is equation (6) with T = 16, t_prech = 4, t_hold = 0, a local skew of 1 and a global skew of 2.
The text copy holds no values of the figure, only the remark that N = 4 borrows more than a full phase
(5 against T/N = 4).

| N | 2 | 3 | 4 | 6 | 8 |
|---|---|---|---|---|---|
| t_borrow | 1.000 | 3.667 | 5.000 | 6.333 | 7.000 |
| T/N | 8.000 | 5.333 | 4.000 | 2.667 | 2.000 |

## The adder waveform on SG13G2

We keep the paper's waveform and local skew of 1 FO4 and put in our worst t_prech (4.024 at tt) and worst
t_hold (-0.226 at ss).

| figure (FO4) | paper | SG13G2 |
|---|---|---|
| t_prech | 4.2 | 4.024 |
| t_hold | 0 | -0.226 |
| (1) t_p - t_prech - local skew | 0 | 0.176 |
| (2) overlap less t_hold, the global skew plus borrow that this waveform leaves | 3.725 | 3.951 |
| (6) global skew plus borrow at this T | 3.725 | 4.126 |
| (7) race-through bound on the global skew, at t_cd = 0 | 2.225 | 2.225 |

| corner | T (ps) | (6) global skew plus borrow | (1) t_p - t_prech - local skew |
|---|---|---|---|
| tt | 693.1 | 4.152 | 0.176 |
| ss | 1080.6 | 4.338 | 0.387 |

All three checks pass with a global skew of 0, and `make study` exits 0. The figures are `make study`
after `signoff run signoff/ibdomino.toml` at 739ffa4.

- On SG13G2 the waveform has 0.18 FO4 of precharge window to spare, because t_prech is now taken at the
  slow clock edge. (6) assumes that t_p is cut to t_prech + local skew, which makes the two results
  differ: the unchanged waveform leaves 3.95 FO4 for global skew and borrowing, and one with t_p = 5.024
  and t_e = 6.876 at the same T leaves 4.13.
- The longer t_e lowers the race-through bound of (7) by the same 0.176, to 2.049 + t_cd. The spare
  precharge window therefore buys borrowing at the cost of race margin, and the paper's waveform keeps
  the larger race margin. The figures of the shorter t_p come from
  `python -m ibdomino.skew check --phases 4 --tp 5.0244 --te 6.8756 --tprech 4.0244 --thold -0.225848 --local-skew 1`
  at 739ffa4, with the measured figures as the run wrote them.
- The race-through figures take t_cd = 0, the lowest bound. We have not measured the contamination
  delay of a phase. The race chain of release 3 measures (7) directly.
- At tt the waveform runs at T = 693 ps (1.44 GHz), and at ss at 1.08 ns (0.93 GHz).

## Precharge and hold time of the dual-rail XOR2

`benches/dxor2.sp` measures `ibd_dxor2_1` as `dor2` measures the OR2, with each rail of the first gate on
the A or A_N pins of four XOR2s. It runs each of the four tree paths in both input histories and at both
clock edges, sixteen cases a corner, and `benches/dxor2_share.sp` runs 24 orders of charge sharing. The
figures are `signoff run signoff/ibdomino.toml` at d7ced90.

| corner | FO4 (ps) | t_prech (FO4) | its case | t_hold (FO4) | its case | lowest held node | its case |
|---|---|---|---|---|---|---|---|
| tt, 1.20 V, 25 C | 58.24 | 4.065 | Y_N by A and B, held, slow edge | -0.117 | Y by A and B_N, early, sharp edge | 86.07 % | Y_N held, A onto `nb` |
| ss, 1.08 V, 125 C | 90.80 | 3.834 | Y_N by A and B, held, slow edge | -0.065 | Y by A and B_N, early, sharp edge | 85.57 % | Y_N held, A onto `nb` |

At sf, 1.08 V, which is not a corner of these rows, t_hold of the XOR2 is positive at -40 C and at 125 C
(Y by A and B_N, early, sharp edge), so a phase overlap there must exceed the skew.

Each XOR2 rail drives A pins of two tree devices, twice the gate of an AND2's A pin. With the AND2's
precharge and inverter sizes t_prech was 5.01 FO4 at tt. A 0.7 um precharge device with a 0.6 / 1.3 um
inverter gave 3.65 FO4 but a t_hold of +0.084 FO4 at tt and +0.161 at ss (at 17d9c42). The XOR2 now has a
0.6 um precharge device and a 0.55 / 1.5 um inverter. Two other sizings were run with
`signoff sim signoff/ibdomino.toml dxor2` at tt and ss on scratch copies that are not committed. A 0.65 um
precharge with the same inverter missed t_hold at ss (+0.011 FO4). A 0.6 um precharge with a 0.6 / 1.5 um
inverter gave t_prech 3.95 and 3.71 FO4 and t_hold -0.101 and -0.043 FO4, less margin on t_hold than the
sizes chosen. The charge-sharing level and the keeper droop miss their rows for one reason, the floating
inner nodes, and a keeper PMOS of 0.5 um fixed neither while taking the stack margin below 1.5 at sf, -40 C.

## Not measured yet

| item | where it stands |
|---|---|
| four-phase generator `ibd_clkgen4` and its overlap bench | pending, release 2; the `overlaps` command is ready for its four overlaps |
| planted generator fault | pending, comes with the generator |
| contamination delay t_cd and the race chain for (7) | pending, release 3 |
| comparison with the kit's cells | pending, release 2 |

## Input capacitance by hand

The pin capacitance of `ibd_inv_4` (NMOS 2 x 1.30 um, PMOS 2 x 1.94 um, L = 0.13 um) is estimated
from the SG13G2 Process Specification in `ibdomino/hand.py`. The oxide capacitance follows from TGOXPW
(2.65 nm, 13.03 fF/um2) and TGOXNW (2.45 nm, 14.09 fF/um2) of section 2.16. The overlap capacitance
is CMILLERN (0.36 fF/um) and CMILLERP (0.35 fF/um) of sections 2.1 and 2.2. The gate-drain overlap
counts twice (the Miller term), because the output swings the full supply against the input.

| term | drawn area (fF) | switched edge (fF) |
|---|---|---|
| NMOS channel | 4.40 | 1.48 |
| PMOS channel | 7.11 | 2.67 |
| gate-source overlap | 2.29 | 2.29 |
| gate-drain overlap, twice | 4.59 | 4.59 |
| total | 18.40 | 11.03 |
| Liberty at tt over the estimate | 0.54 | 0.90 |

- The drawn-area column is the plain estimate, gate area times oxide capacitance. It is 1.86 times the
  Liberty figure, so it cannot tell a correct Liberty value from one twice too large. Its test stays in
  `tests/test_hand.py` as an expected failure.
- The switched-edge column shortens the channel by both overlap lengths (C_ov / C_ox, 28 nm and 25 nm)
  and counts channel charge only beyond threshold (VTN10x013 0.50 V, VTP10x013 0.47 V, sections 2.1
  and 2.2), as a rail-to-rail edge sees it. This form was written after the plain estimate had failed,
  so it is not an independent prediction. Its test bounds the ratio to 0.7 to 1.4, which a factor of two
  either way leaves.
- Neither estimate holds the wiring capacitance of the extracted cell.

## Characterisation run time

`make benchmark` characterises both corners of the library (58 ngspice runs) at c8657c1.

| cores | wall time (s) |
|---|---|
| 8 | 6.9 |
| 2 (`taskset -c 0,1`) | 17.0 |
