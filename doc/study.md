# ibdomino study: skew-tolerant domino on SG13G2

Skew-tolerant domino ("Skew-Tolerant Domino Circuits", Harris and Horowitz) clocks a domino pipeline with
N overlapping phases of period T. Each phase evaluates for t_e and precharges for t_p = T - t_e, and phase
k + 1 rises T/N after phase k, so adjacent phases overlap by t_e - T/N. Because the phases overlap, no
latch sits between them, and clock skew and time borrowing come out of the same overlap. The study
measures the two gate figures that set this budget, t_prech and t_hold, on the extracted `ibd_dand2_1`
at every corner, and turns them into the skew and borrowing that a four-phase pipeline of our cells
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
`ibd_inv_4`, built as the `fo4` bench, so that each figure is scaled by the FO4 of its own corner.

- t_prech is the time from CLK falling through 50 % to Y falling through 0.33 V, with Y loaded by four
  domino inputs. 0.33 V is the lowest VTN10x013 of the SG13G2 Process Specification (0.43 V, section
  2.1) less 0.1 V, where the A devices of the four driven gates are off. The first gate keeps A and B
  high, so its precharge also charges the stack nodes, which is the slower case.
- t_hold is the least overlap of the first gate's falling clock and the second gate's rising clock for
  which the second gate's output peaks above 90 % of VDD. The search runs from -T/4 to +T/4 with
  T = 2 ns, requires the low end to fail and the high end to pass, and halves the range ten times, to
  0.98 ps. Each clock is a single pulse, so a late second clock cannot catch a second evaluation.

| corner | FO4 (ps) | t_prech (FO4) | t_prech (ps) | t_hold (FO4) | t_hold (ps) |
|---|---|---|---|---|---|
| tt, 1.20 V, 25 C | 58.24 | 3.275 | 190.8 | -0.386 | -22.5 |
| ss, 1.08 V, 125 C | 90.80 | 3.228 | 293.1 | -0.323 | -29.3 |
| worst | ss | tt | | ss | |

The FO4 figures are those that `make study` printed in the same run. The times in ps are the FO4 figures times the FO4 of the same
corner. The locked rows `dand2_t_prech` (at most 4.2 FO4) and `dand2_t_hold` (-4.2 to 0 FO4) both pass.

The first sizing of the cell (stack 0.9 um, precharge 0.8 um, output inverter N 0.4 / P 0.9 um) gave
t_hold of +0.24 FO4 at tt and +0.30 FO4 at ss (`signoff sim signoff/ibdomino.toml dand2` on the
extracted layout of commit 533a97f), because the second gate needed
longer to evaluate to a full high than the first needed to precharge. Halving the precharge device,
narrowing the output NMOS and widening the stack and the output PMOS made t_hold negative at the cost
of about 1.1 FO4 of t_prech, which stays well inside its bound.

Two further checks stand beside these figures.

- `ibdomino/hand.py` estimates t_prech from the process specification's saturation currents and
  junction and overlap capacitances, as the precharge PMOS charging the dynamic node to VDD/2 and then
  the output NMOS pulling Y down to 0.33 V (91.1 ps and 80.5 ps, 171.6 ps in all at 1.2 V). The
  simulated t_prech at tt is 1.11 times the estimate, and `tests/test_hand.py` bounds the ratio to 0.7
  to 1.4.
- `tests/test_dand2_bench.py` runs the probe of the search at tt at fixed overlaps one and ten search
  steps either side of the searched t_hold. The two below fail and the two above pass.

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

We keep the paper's waveform and local skew of 1 FO4 and put in our worst t_prech (3.275 at tt) and worst
t_hold (-0.323 at ss).

| figure (FO4) | paper | SG13G2 |
|---|---|---|
| t_prech | 4.2 | 3.275 |
| t_hold | 0 | -0.323 |
| (1) t_p - t_prech - local skew | 0 | 0.925 |
| (2) overlap less t_hold, the global skew plus borrow that this waveform leaves | 3.725 | 4.048 |
| (6) global skew plus borrow at this T | 3.725 | 4.972 |
| (7) race-through bound on the global skew, at t_cd = 0 | 2.225 | 2.225 |

| corner | T (ps) | (6) global skew plus borrow | (1) t_p - t_prech - local skew |
|---|---|---|---|
| tt | 693.1 | 5.035 | 0.925 |
| ss | 1080.6 | 5.020 | 0.972 |

All three checks pass with a global skew of 0, and `make study` exits 0. The figures are `make study`
in the `.ci/run` of a clean clone of bab16c5.

- On SG13G2 the waveform has 0.93 FO4 of precharge window to spare. (6) assumes that t_p is cut to
  t_prech + local skew, which makes the two results differ: the unchanged waveform leaves 4.05 FO4 for
  global skew and borrowing, and one with t_p = 4.275 and t_e = 7.625 at the same T leaves 4.97.
- The longer t_e lowers the race-through bound of (7) by the same 0.925, to 1.300 + t_cd. The spare
  precharge window therefore buys borrowing at the cost of race margin, and the paper's waveform keeps
  the larger race margin. The figures of the shorter t_p come from
  `python -m ibdomino.skew check --phases 4 --tp 4.27531 --te 7.62469 --tprech 3.27531 --thold -0.322639 --local-skew 1`
  at bab16c5, with the measured figures as the run wrote them.
- The race-through figures take t_cd = 0, the lowest bound. We have not measured the contamination
  delay of a phase. The race chain of release 3 measures (7) directly.
- At tt the waveform runs at T = 693 ps (1.44 GHz), and at ss at 1.08 ns (0.93 GHz).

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
