# ibdomino study: skew-tolerant domino on SG13G2

Every timing figure of the study is given in FO4 delays of our own inverter, `ibd_inv_4`, so that the
results carry over between corners and can be set beside the figures of "Skew-Tolerant Domino Circuits".
This release measures the FO4 unit and the precharge and hold times of the domino AND2, `ibd_dand2_1`.
The adder waveform on SG13G2 follows with the timing calculator.

## FO4 unit

FO4 is the mean of the rise and fall delay (50 % to 50 %) of `ibd_inv_4` driving four copies of itself.
The bench `benches/fo4.sp` is a chain of five inverters, each loaded by the next stage and three side
copies, so that the measured stage (the third) sees input edges shaped by the chain and not by the
source. signoff runs it on the netlists of `signoff extract` at each corner.

| corner | `ibd_inv_4` FO4 (ps) | kit `sg13g2_inv_4` FO4 (ps) | ratio | specification bound (ps) |
|---|---|---|---|---|
| tt, 1.20 V, 25 C | 58.24 | 64.2 | 0.91 | 70.6 |
| ss, 1.08 V, 125 C | 90.80 | 100.8 | 0.90 | 110.9 |

- Our figures are `spec.fo4_tt` and `spec.fo4_ss` of `signoff run signoff/ibdomino.toml` at commit
  c8657c1 (the `.ci/run` of a clean clone).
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

| corner | FO4 (ps) | t_prech (ps) | t_prech (FO4) | t_hold (ps) | t_hold (FO4) |
|---|---|---|---|---|---|
| tt, 1.20 V, 25 C | 58.24 | 190.8 | 3.28 | -22.5 | -0.39 |
| ss, 1.08 V, 125 C | 90.80 | 293.1 | 3.23 | -29.3 | -0.32 |

The locked rows `dand2_t_prech` (at most 4.2 FO4) and `dand2_t_hold` (-4.2 to 0 FO4) both pass. The
figures are `dand2.*` of `signoff run signoff/ibdomino.toml` in the `.ci/run` of a clean clone of commit 4c284ff.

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
