Design review findings
======================

Two readings of the plan of the ibdomino test row ("ibdomino test row architecture")
found the cases below. This table holds each finding with the test or signoff run that
covers it.

- R1 to R7 come from the first reading ("Design review of the architecture"). Its cases
  rest on hand calculations, the kit's DRC deck and short ngspice operating points, and
  the plan was changed for each of them.
- C1 to C6 come from a second reading of the plan. Those cases were worked from the
  plan's arithmetic and nothing was simulated, so we checked the arithmetic of each
  again before entering it. The part that each one concerns is not built yet, and the
  fix column gives the rule that the part must follow when it is built.
- D1 to D4 come from a reading of the release 2 part of the plan (the new cells, the
  block's pipeline, the faults and the budgets), worked by hand with no build or
  simulation. Each was checked again and the plan was changed. No requirement was
  eased.

Where a part is not built yet, a row of the signoff pending list with a ``plan:`` key
stands for its test. CI prints that row on each run until the test exists and passes.

.. list-table::
   :header-rows: 1
   :widths: 4 16 7 30 25 18

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - NWell and pSD stopped at the side edges of the first template.
     - high
     - With tap Activ 0.105 um inside the cell edge, only 0.105 um of NWell surrounds
       the tie, where NW.e asks for 0.24 um ("SG13G2 Layout Rules", section 5.1). A
       two-site tap drawn to the first template gave two NW.e errors in the kit's deck,
       and none once NWell overhung the edge by 0.24 um. PMOS Activ near a free edge
       fails NW.c. A one-site tap fails Act.d (section 5.5), and tap contacts centred
       in each cell come 0.08 um apart across a shared rail strip, against Cnt.b
       0.18 um (section 5.14).
     - Each cell, the fill included, draws NWell 0.24 um and pSD 0.08 um past both
       side edges. Tap Activ runs the full cell width with contacts only at
       x = 0.24 + 0.48 k, and a tapped cell is at least two sites wide.
     - The template constraints in ``ibdomino/template.py``, each tested one grid step
       past its limit in ``tests/test_template.py``. The template tests of
       ``tests/test_cells.py`` on each generated cell (overhangs, full-width bands, tap
       contact x). Signoff ``drc`` (each cell alone and between taps) and ``abutment``
       (rows that share rails, in each pair and flip, with fills that offset cells by
       one site) pass on ibd_inv_4, ibd_tap_1 and ibd_fill_1. Signoff ``routed`` runs
       the kit's DRC on the routed block, whose rows alternate in orientation with
       taps at the row ends and one-site fills in every gap, and it passes.
   * - R2
     - Series gates of different nets cannot be contacted at the uncontacted finger
       pitch.
     - medium
     - In the AND2 stack of CLK, A and B at a 0.31 um pitch, the 0.30 um gate pads are
       0.01 um apart against Gat.b 0.18 um (section 5.8) and their Metal1 is 0.15 um
       apart against M1.b 0.18 um (section 5.16). The 0.62 um N/P gap holds one row of
       pads (0.44 um), and there is no room for pads below the NMOS or above the PMOS
       band.
     - The finger pitch follows from what lies between two fingers. It is 0.31 um for
       a shared diffusion under one gate net (Gat.a + Gat.b), 0.48 um for a shared
       diffusion under two gate nets (Cnt.a + 2 Cnt.d + Gat.b) and 0.51 um across a
       contacted diffusion (Gat.a + 2 Cnt.f + Cnt.a). Cell width follows from the pads
       and crossings of the contact row, which makes the AND2 about seven sites.
     - ``finger_pitch`` in ``ibdomino/layout/devices.py`` holds the table. The pitch
       tests of ``tests/test_devices.py`` check each pitch by rule name on the kit's
       values and on a copy of the table in which every rule has a value of its own, and
       read back from the drawn inverter that each diffusion contact sits exactly Cnt.f
       from its gates. ibd_inv_4 is drawn at the contacted pitch, and
       the planted fault that lowers Cnt.f by 5 nm is caught by ``drc`` on it. The
       template constraint "N/P gap holds one row of gate pads" checks the gap.
       ``ibd_dand2_1`` draws its NMOS at the bottom and its PMOS at the top of their
       bands, so its pads sit in two rows between them. ``tests/test_domino.py`` checks
       on two- and three-input stacks that the series fingers sit at the split pitch on
       Metal2 tracks, that every pad keeps Gat.b from poly of other nets, that the
       adjacent stack pads are exactly Gat.b apart and that pad contacts keep Cnt.e from
       Activ. Signoff ``drc``, ``abutment`` and ``routed`` pass on ``ibd_dand2_1``.
   * - R3
     - The keeper was shown only at the corners where it is easiest.
     - high
     - At 125 C and 1.08 V a three-high stack against a 0.3 um keeper has a current
       ratio of 2.44 at ss but 1.80 at sf. A keeper that loses by 1.3 times at ss
       therefore wins at sf, and the gate does not evaluate. NMOS off current is
       0.18 nA/um at ss 125 C and 6.2 nA/um at ff, so the held node droops most at fs
       and ff, hot and at the highest supply. Neither case shows at tt or ss.
     - A second signoff configuration (kind analog) runs the keeper benches at tt, at
       sf 1.08 V at -40 C and 125 C, and at fs and ff 1.32 V 125 C. Stack-to-keeper
       margin and droop of the held node are specification rows, and CI runs the
       configuration whole. C4 extends it from the AND2 to each domino and DCVS cell.
     - ``signoff/ibdomino_keeper.toml`` runs ``benches/keeper.sp`` on the extracted
       ``ibd_dand2_1`` at tt, ss, sf 1.08 V -40 C and 125 C, and fs and ff 1.32 V
       125 C, with the rows ``dand2_keeper_margin`` (at least 1.5) and
       ``dand2_keeper_droop`` (at most 10 % of VDD). ``make test`` runs it whole. The
       planted case ``tests/faults/keeper_widened.patch`` widens the keeper from 0.3 to
       0.55 um. On the schematic its margin is 1.71 at ss and 1.32 and 1.41 at the two
       sf corners, and ``tests/test_keeper_fault.py`` asserts the pass at ss and the
       misses at sf. The configuration's ``[[fault]]`` entry plants the same patch.
       The OR2 and XOR2 rows wait in ``plan:config:ibdomino_keeper``.
   * - R4
     - The t_hold search and the FO4 scaling could not produce the locked figures.
     - medium
     - The locked rows read ``dand2.t_prech_fo4`` and ``dand2.t_hold_fo4``, which no
       bench printed. t_hold is negative, so a search over [0, T/N] passes at both ends,
       settles on 0 and passes the limit max = 0 without notice. A failing probe leaves
       a WHEN measure incomplete, which voids a signoff bench run or stops the
       characteriser.
     - The dand2 deck carries an FO4 chain of ibd_inv_4 and prints the figures in FO4. The
       search runs from -T/4 to +T/4, refuses a range that is not bracketed, decides
       each probe with a measure that always completes, and lists the crossing measures
       in ``may_fail``.
     - ``benches/dand2.sp`` searches from -T/4 to +T/4 with T = 2 ns in ten halvings,
       decides each probe by the peak of the second output against 90 % of VDD, and
       runs no crossing measure in a probe, so ``may_fail`` lists none. It takes both
       figures with the first gate's inputs held high and with them precharged before
       its clock falls, each at a 20 ps and a 100 ps clock edge, and reports the worst
       case by name. ``benches/dand2_chain.sp`` measures t_hold again as the least
       phase overlap that passes a token down five AND2s, one a phase, and the goal
       ``dand2_chain_less_pair_fo4`` compares the two at tt.
       ``tests/test_dand2_bench.py`` and ``tests/test_dand2_chain.py`` run both searches
       on stand-in cells and refuse a range whose ends both pass, one whose ends both
       fail, a deck without its decisive measure or with it on a wrong node, and an
       unmeasured FO4 chain, and check that the worst case is picked in either order.
       They check the deck's FO4 against the fo4 bench within 1 %, and sweep the
       overlap at fixed points around the searched t_hold. ``tests/test_prech_level.py``
       holds the t_prech level to the process specification. The locked rows
       ``dand2_t_prech`` and ``dand2_t_hold`` pass at tt and ss. ``ibdomino.skew`` reads both per corner
       and picks the worst, and ``tests/test_skew_inputs.py`` tests the pick with
       unequal values in either order.
   * - R5
     - The block's Metal2 tracks would sit half a pitch off the pin landings.
     - medium
     - The kit's technology LEF has Metal2 at a 0.48 um pitch and offset 0, and the
       flow scripts' IHP tracks use 0.42 um, while pins land at x = 0.24 + 0.48 k. A
       0.20 um wire off its track leaves 0.04 um to the tracks on both sides, against
       Mn.b 0.21 um (section 5.17), so each pin blocks two clock tracks.
     - The block flow makes its Metal2 tracks at the core origin plus 0.24 um on a
       0.48 um pitch, with the core origin on the site grid.
     - The cells draw no Metal2, and each pin offers a Via1 landing (0.21 x 0.29 um of
       Metal1) centred on a Metal2 track at x = 0.24 + 0.48 k. ``tests/test_cells.py``
       checks both on each generated cell. ``block/flow.tcl`` makes the tracks, and
       ``ibdomino.pin_tracks`` checks on the ODB of each ``make block`` that every pin
       landing lies on a Metal2 track. ``tests/test_pin_tracks.py`` routes a copy with
       the tracks at the kit's offset of 0 and the check reports all 18 landings. Signoff
       ``routed`` runs the kit's DRC on the routed block.
   * - R6
     - The CI time budget did not close on two cores.
     - high
     - A flop transient at ss takes 0.5 s at a 10 ps step and 2.9 s at 1 ps. With the
       kit's 4 x 4 constraint tables, 64 bisections of 10 steps per bit and corner give
       2,560 runs for the DFF2 alone (21 min on two cores) and about 85 min at
       release 2. A fault built with ``make`` characterises the whole copy again, about
       50 min more.
     - Delay and slew tables of 5 x 5 and constraint tables of 3 x 3. All bits of a
       shared-clock flop in one transient. Bracketed bisections with a fixed step
       count. Faults that change layout only are built with ``make gds``. No waveforms
       kept, and each stage's time logged.
     - Both layout faults of the signoff configuration are built with ``make gds``.
       Delay, slew and energy tables are 5 x 5 and constraint tables 3 x 3
       (``lib/cells.toml``), both bits of ``ibd_dff2_1`` share every transient, and each
       search runs a fixed count of halvings (ten for domino cells, eight for flops).
       The ``.ci/run`` of a clean clone of 0583a39 pinned to two cores
       (``taskset -c 0,1``) passed in 1717 s: install 5 s, setup 14, build 847 (534
       ngspice runs, of which ``ibd_dff2_1`` took 536 s, ``ibd_dand2_1`` 272 s and
       ``ibd_inv_4`` 20 s), block 11, unit 370, signoff 266 and keeper 204. At release 2
       counts we estimate about 100 min. That takes each new cell at the cost of its
       nearest release 1 cell (the OR2 as the AND2, the XOR2 as two AND2s, the DFF4 as
       two DFF2s, each latch as a DFF2, the clock buffer as the inverter), the unit
       stage half as long again, signoff in proportion to its characterised cells
       (three now, ten then) and the keeper stage to its cells (one now, three then).
       The release 2 budget therefore stays pending as ``plan:budget:two_cores``.
   * - R7
     - The planted generator fault could not bring an overlap below t_hold.
     - high
     - With 50 % duty and phases 2 and 4 delayed by d, near T/4, from phases 1 and 3,
       the adjacent overlaps alternate between T/2 - d and d. Shortening d by delta
       leaves d - delta >= 0, which does not fall below a negative t_hold, so the
       calculator rightly passes and the fault goes uncaught. The calculator did not
       read the generator at all.
     - A clkgen4 bench prints the four adjacent overlaps and the high times at each
       corner, and the calculator checks each overlap against that corner's limit
       (t_hold, with skew added after C5). The fault shortens the high time of one
       phase by an amount sized from that limit, and the patched copy is extracted and
       simulated again.
     - Pending as ``plan:cell:ibd_clkgen4``, ``plan:bench:clkgen4`` and
       ``plan:fault:clkgen_phase_short``. The calculator's unit tests are in
       ``tests/test_skew_equations.py``: overlaps of 4, 4, 4 and t_hold less 0.01 are
       flagged with the fourth overlap named, and an overlap equal to t_hold passes.
   * - C1
     - A single delay chain loses the overlap from phase 4 to phase 1 at slow clocks.
     - high
     - Held for the plan as worded, which calls the generator a buffer delay chain from
       one global clock. With phases rising at 0, d, 2d and 3d and high for T/2,
       phase 4 falls at 3d + T/2 and phase 1 rises again at T, an overlap of
       3d - T/2. With d = 3 FO4 this is +3 at T = 12 and -5 at T = 28, below -4.2, the
       lowest t_hold that the locked specification admits. T = 12 with d = 0.5 gives
       -4.5, so for a chain a shorter delay can fail, against the statement in the
       plan's study section. That statement holds for the arrangement of R7, whose
       overlaps are d and T/2 - d. The numbers of the case are correct.
     - Phases 1 and 3 are taken from the clock and its complement, and phases 2 and 4
       are these delayed by d ("Skew-Tolerant Domino Circuits", section VII-A, Fig. 12).
       The overlap from phase 4 to phase 1 is then d at any period. The bench prints
       all four overlaps and high times at the fastest and the slowest clock of each
       corner. At a slow clock a discharged dynamic node floats for up to T/2 - d after
       its input has precharged, so the keeper configuration checks that hold at the
       slowest clock, and a full keeper is used if the half keeper fails it.
     - Pending as ``plan:cell:ibd_clkgen4``, with its bench ``plan:bench:clkgen4``.
   * - C2
     - A model that computes Y = A & B while CLK is high drops Y when an input falls
       during evaluation.
     - high
     - Held. Four AND2s in series run on the paper's waveform (T = 11.9, t_e = 6.7),
       with phases rising at 0, 2.975, 5.95 and 8.925. Phase 1 falls at 6.7 while
       phase 2 (high until 9.675) and phase 3 (high until 12.65) are still high. In the
       circuit their dynamic nodes stay discharged, Y2 and Y3 stay high, and phase 4
       evaluates to 1 at 8.925. The model drops Y2 and Y3 as soon as Y1 precharges,
       and Y4 is lost with them. Inputs that fall during evaluation are the normal case
       in skew-tolerant domino, and the cell's ``precharge = "!CLK"`` entry tells
       signoff that inputs only rise while CLK is high, so no check meets this case.
       The numbers of the case are correct.
     - Once Y has risen it holds until CLK falls, and the Verilog of each domino cell
       is written that way. Model and extracted cell are compared on a sequence in
       which an input falls after evaluation.
     - ``verilog/model/ibd_dand2_1.v`` holds Y until CLK falls.
       ``tests/test_hold_data.py`` runs the sequence on that model in Icarus Verilog
       and refuses a model that recomputes Y. The bench
       ``benches/dand2_hold_data.sp`` runs it on the extracted cell with four domino
       loads, and the row ``dand2_hold_data`` (Y above 90 % of VDD for T/2 - d after
       A falls) holds in both signoff configurations.
   * - C3
     - A flip-flop chain cannot measure the race-through bound of equation (7).
     - medium
     - Held. With N = 4 and T = 11.9, (N-1)/N T is 8.925, so raising t_e from 6.7 to
       8.0 lowers the bound of equation (7) of "Skew-Tolerant Domino Circuits" from
       2.225 + t_cd to 0.925 + t_cd. The planned chain uses edge-triggered master-slave
       flops with one clock pin, which have no phase overlap to sweep. Their race limit
       is clock-to-Q less hold and does not depend on t_e. The numbers of the case are
       correct.
     - Equation (7) is measured on a domino chain whose four phases are driven
       separately, sweeping t_e and skew with changing data. The flop chain is kept for
       flop hold against skew.
     - Pending as ``plan:structure:race_chain`` and ``plan:structure:ff_chain``.
   * - C4
     - The keepers of the OR2 and the XOR2 are not checked at the corners that break
       them, since the keeper configuration holds the AND2 alone.
     - high
     - Held. With CLK high and A = B = 0 at fs or ff, 1.32 V and 125 C, the OR2's
       dynamic node leaks through two parallel off NMOS. The AND2's worst state has one
       off device in its path, so the OR2 leaks about twice as much for equal device
       widths, and less if the AND2 stack is drawn wider. A DCVS XOR2 keeper that is
       too strong for its stack at sf 1.08 V is not simulated at all.
     - Each domino and DCVS cell enters the keeper configuration when it is added,
       with margin and droop rows in its worst input state. For the OR2 this is the
       node held high with A = B = 0, and for the XOR2 its slowest stack against its
       keeper at sf 1.08 V.
     - The AND2 is in the keeper configuration in its worst holding state, one input
       off while the other rises onto a discharged inner node. The OR2 is in it with
       the margin of its weaker branch at sf 1.08 V and the droop of its node held
       with A = B = 0, both off branches leaking, after the worst of three earlier
       cycles (``dor2_keeper_margin``, ``dor2_keeper_droop``, ``dor2_hold_data``).
       The XOR2 is in it with the margin of its weakest three-high path at sf 1.08 V
       and the droop of each held node beside the other rail's discharged inner node
       (``dxor2_keeper_margin``, ``dxor2_keeper_droop``, ``dxor2_hold_data``). The
       droop misses 10 % at every corner and stands in the pending list.
   * - C5
     - The overlap check leaves out clock skew.
     - high
     - Held. Equation (2) of "Skew-Tolerant Domino Circuits" asks for
       t_e - T/N >= t_skew + t_hold, but the calculator flags an overlap only below
       t_hold. With t_hold = -2 and t_skew = 2, an overlap of -1 passes the calculator
       while equation (2) needs at least 0. The numbers of the case are correct.
     - The calculator flags any overlap below t_hold + t_skew, for entered waveforms
       and for the generator bench, and prints the skew it used. For the generator this
       is the skew that its bench does not simulate, from distribution and mismatch
       (section VII-B). The planted generator fault is sized against the same limit.
     - ``tests/test_skew_equations.py``: with t_hold = -2 and a skew of 2, overlaps of -1
       and -0.01 are flagged with the skew in the message, and 0 passes. The generator
       fault is pending as ``plan:fault:clkgen_phase_short``.
   * - C6
     - The domino cells' Liberty has no timing constraints, so a late falling input
       passes timing analysis.
     - medium
     - Held. B = 1 and A is still 1 from the last cycle when CLK rises. The gate
       evaluates, A falls afterwards, and Y stays 1 until precharge. The plan
       characterises only CLK to Y and data to Y for evaluation, so there is no setup
       check and static timing passes the wrong value.
     - Each domino cell is characterised for setup and hold of falling data to rising
       CLK, setup and hold of rising data to falling CLK, and the least CLK high and
       low pulse widths. The second review asked for the setup of falling data alone.
       The hold is added because it is the cell's form of t_hold, the overlap that
       equation (2) budgets.
     - ``ibdomino/characterise/constraints.py`` bisects each constraint inside one
       ngspice run on 3 x 3 tables of data and clock slew: ``setup_rising`` and
       ``hold_rising`` of falling data (the second is the cell's form of t_hold),
       ``setup_falling`` and ``hold_falling`` of rising data, and the least high and
       low CLK pulse widths. The Liberty of both corners holds them, and the Verilog
       carries ``$setuphold`` and ``$width`` checks. ``tests/test_constraints.py``
       tests the search on a stand-in cell and compares the setup of a falling input
       with a separate transient. For ``ibd_dor2_1`` every constraint deck holds the
       other input low, as the function's arc gives it, and a test fails an OR2
       constraint planned with the other input high. signoff's ``arcs`` simulates none of them under
       ``precharge = "!CLK"``, so ``plan:char:domino_constraints`` stays open as a
       ``tool:`` row.
   * - D1
     - The XOR2 written as Y = A ^ B cannot pass ``logic`` and cannot be characterised.
     - high
     - Held. With both rails of A low during precharge and CLK high, A = A_N = 0 and
       B = 1, the model Y = A ^ B says 1 and the cell gives 0, since neither A & B_N
       nor A_N & B conducts. With ``legal = "(A ^ A_N) & (B ^ B_N)"`` a pair moves
       only together, so no data arc is exercised during evaluation, and the arc "A
       rising, B high, Y falling" never completes in the circuit.
     - The outputs are written on the rails, Y = (A & B_N) | (A_N & B) and
       Y_N = (A & B) | (A_N & B_N), both positive unate, with
       ``legal = "!(A & A_N) & !(B & B_N)"`` and ``precharge = "!CLK"``.
     - ``signoff run signoff/ibdomino.toml``: ``logic``, ``liberty`` and ``arcs`` pass
       on ``ibd_dxor2_1``, whose every data arc is a ``combinational_rise`` of its rail.
       The characteriser drives legal states only (``tests/test_characterise_dxor2.py``).
       ``tests/test_dxor2_model.py`` runs the Verilog model with both rails low, with
       each legal rising order, and with illegal pairs, which drive both outputs to x
       until CLK falls, and catches a model written as A ^ B.
   * - D2
     - A phase-short fault sized from t_hold + t_skew, or made in the PH4 chain,
       never brings an overlap below t_hold.
     - medium
     - Held. With d = 3 FO4 and t_hold = -0.39 FO4 at tt, shortening PH4 by 2.5 FO4
       leaves 0.5 FO4, above t_hold. PH4 falls only after PH3 falls, within 0.3 FO4 of
       PH1 rising, so a patch to the PH4 chain leaves at least -0.3 FO4.
     - The fault delays PH1's rising edge after the PH2 tap by more than d - t_hold at
       both corners, so that the PH4 to PH1 overlap falls below the measured t_hold.
     - Pending as ``plan:fault:clkgen_phase_short``.
   * - D3
     - Clock energy counted from an ideal source on the pin drops C VDD^2.
     - medium
     - Held. An ideal ramp source takes back on the falling edge what it gave on the
       rising edge, so the pin's C VDD^2 is lost, 9.8 fJ a bit for the DFF2 against
       4.0 fJ for sg13g2_dfrbpq_1.
     - CLK is driven by a fixed inverter on a supply of its own, and that supply's
       energy counts, less the driver's own with the pin disconnected. One point is
       compared with the sum of C VDD^2 over the pin and the internal clock nodes.
     - Pending as ``plan:cell:ibd_dff4_1`` and ``plan:study:kit_comparison``.
   * - D4
     - A transparent latch on PH4 does not hold while the clock is stopped low.
     - low
     - Held. A clock stopped low leaves PH3 and PH4 high, so ``ibd_lat_1`` stays
       transparent and follows a PH4 gate whose discharged node floats with its half
       keeper off, which is proven only for T/2 - d.
     - The library is clocked between the fastest clock and 100 ns, and a stopped
       clock is not supported. The latch holds while its phase is low, benched at the
       slowest clock.
     - Pending as ``plan:cell:ibd_lat_1``.
