from pathlib import Path

import pytest

from ibdomino.characterise import cells, domino, runner
from ibdomino.characterise.cells import ramp_ns
from ibdomino.characterise.runner import CharacteriseError
from ibdomino.liberty_reader import read

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "ibdomino_tt_1p20V_25C.lib"
EXTRACTED = ROOT / "build" / "extracted"

# signoff's arcs check does not simulate min_pulse_width, so each width is compared at tt with decks written
# apart from the characteriser's. At every clock slew of the constraint grid the least swept width that works
# is found, and the greatest of them must lie between 0.8 and 1.1 times the Liberty width.
CLOCK_SLEWS_NS = (0.02, 0.16, 1.0)
FRACTIONS = (0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2)
LEAST, MOST = 0.8, 1.1
EDGE_NS = 4.0                        # 50 % point where the measured pulse starts
REFERENCE_NS = 2.0                   # width of the flop's reference pulse
PUSH_OUT = 1.1                       # the flop's Q may be this much later than after the reference pulse
STOP_NS = 9.0

# Each output of a domino cell with the data states in which it evaluates, written out here apart from the
# characteriser's functions. A width must work in all of them. The XOR2's states are legal ones only.
EVALUATING = {
    "ibd_dand2_1": [("Y", {"A": 1, "B": 1})],
    "ibd_dor2_1": [("Y", {"A": 1, "B": 0}), ("Y", {"A": 0, "B": 1}), ("Y", {"A": 1, "B": 1})],
    "ibd_dxor2_1": [("Y", {"A": 1, "A_N": 0, "B": 0, "B_N": 1}), ("Y", {"A": 0, "A_N": 1, "B": 1, "B_N": 0}),
                    ("Y_N", {"A": 1, "A_N": 0, "B": 1, "B_N": 0}), ("Y_N", {"A": 0, "A_N": 1, "B": 0, "B_N": 1})],
}


def pulse(width, high, ramp):
    """PWL points of a CLK pulse whose 50 % points lie width apart. A pulse shorter than its edges is a
    triangle with the same slopes."""
    knee = min(ramp, width) / 2
    share = 0.5 + knee / ramp if high else 0.5 - knee / ramp
    base = "0" if high else "{vdd}"
    return (f"{EDGE_NS - ramp / 2:.6g}n {base} {EDGE_NS + knee:.6g}n {{{share:.6g}*vdd}} "
            f"{EDGE_NS + width - knee + 1e-4:.6g}n {{{share:.6g}*vdd}} {EDGE_NS + width + ramp / 2:.6g}n {base}")


def flop_deck(width, high, ramp, deadline=None):
    """Both bits store 0 and both D rise. A high pulse must pass the master's 1 to Q; a low pulse must let the
    master take it while CLK is low, and the rise that ends it passes it to Q."""
    if high:
        clock = f"PWL(0 0 0.2n 0 0.3n {{vdd}} 1.3n {{vdd}} 1.4n 0 {pulse(width, True, ramp)})"
        capture = EDGE_NS
    else:
        clock = f"PWL(0 0 0.2n 0 0.3n {{vdd}} {pulse(width, False, ramp)})"
        capture = EDGE_NS + width
    lines = ["VDD vdd 0 {vdd}", "VSS vss 0 0", f"VCLK clk 0 {clock}", "VD0 d0 0 PWL(0 0 2.0n 0 2.1n {vdd})",
             "VD1 d1 0 PWL(0 0 2.0n 0 2.1n {vdd})", "CQ0 q0 0 5f", "CQ1 q1 0 5f",
             "XDUT d0 d1 clk q0 q1 vdd vss ibd_dff2_1", f".tran 5p {STOP_NS}n"]
    if deadline is None:
        lines += [f".meas tran cross{bit} WHEN v(q{bit})={{0.9*vdd}} RISE=1 TD={capture:.6g}n" for bit in (0, 1)]
        return lines, capture
    due = capture + PUSH_OUT * deadline
    for bit in (0, 1):
        lines += [f".meas tran at{bit} FIND v(q{bit}) AT={due:.6g}n",
                  f".meas tran after{bit} MIN v(q{bit}) FROM={due:.6g}n TO={STOP_NS - 0.01:.6g}n"]
    return lines, capture


def latch_deck(width, ramp, deadline=None):
    """One latch stores 0 and then sees D rise, the other stores 1 and sees D fall, both before the pulse. The
    pulse must pass the new level to Q, and Q must keep it after P falls."""
    pulse_source = f"PWL(0 0 0.2n 0 0.3n {{vdd}} 1.3n {{vdd}} 1.4n 0 {pulse(width, True, ramp)})"
    lines = ["VDD vdd 0 {vdd}", "VSS vss 0 0", f"VP p 0 {pulse_source}", "VD0 d0 0 PWL(0 0 2.0n 0 2.1n {vdd})",
             "VD1 d1 0 PWL(0 {vdd} 2.0n {vdd} 2.1n 0)", "CQ0 q0 0 5f", "CQ1 q1 0 5f",
             "XDUT0 d0 p q0 vdd vss ibd_plat_1", "XDUT1 d1 p q1 vdd vss ibd_plat_1", f".tran 5p {STOP_NS}n"]
    if deadline is None:
        lines += [f".meas tran cross0 WHEN v(q0)={{0.9*vdd}} RISE=1 TD={EDGE_NS - ramp:.6g}n",
                  f".meas tran cross1 WHEN v(q1)={{0.1*vdd}} FALL=1 TD={EDGE_NS - ramp:.6g}n"]
        return lines, EDGE_NS
    due = EDGE_NS + PUSH_OUT * deadline
    lines += [f".meas tran at0 FIND v(q0) AT={due:.6g}n",
              f".meas tran after0 MIN v(q0) FROM={due:.6g}n TO={STOP_NS - 0.01:.6g}n",
              f".meas tran at1 FIND v(q1) AT={due:.6g}n",
              f".meas tran after1 MAX v(q1) FROM={due:.6g}n TO={STOP_NS - 0.01:.6g}n"]
    return lines, EDGE_NS


def domino_deck(cell, order, case, width, high, ramp):
    """A high pulse with the data evaluating must bring the output to 90 %; a low pulse after a full evaluation
    must bring it below 10 %. Every output is loaded."""
    output, state = case
    outputs = sorted({name for name, _ in EVALUATING[cell]})
    inputs = [name for name in order if name not in outputs and name not in ("CLK", "VDD", "VSS")]
    if sorted(state) != sorted(inputs):
        raise CharacteriseError(f"{cell}: the state sets {sorted(state)}, and the data inputs are {sorted(inputs)}")
    for name, level in state.items():
        if level and state.get(f"{name}_N"):
            raise CharacteriseError(f"{cell}: {name} and {name}_N are both high, which is never data")
    if high:
        clock = f"PWL(0 0 {pulse(width, True, ramp)})"
        measure = f".meas tran out MAX v({output.lower()}) FROM={EDGE_NS - ramp:.6g}n TO={STOP_NS - 0.01:.6g}n"
    else:
        clock = f"PWL(0 0 0.2n 0 0.3n {{vdd}} {pulse(width, False, ramp)})"
        measure = f".meas tran out MIN v({output.lower()}) FROM={EDGE_NS - ramp:.6g}n TO={STOP_NS - 0.01:.6g}n"
    return (["VDD vdd 0 {vdd}", "VSS vss 0 0", f"VCLK clk 0 {clock}"]
            + [f"V{name} {name.lower()} 0 {'{vdd}' if state[name] else 0}" for name in inputs]
            + [f"C{name} {name.lower()} 0 12f" for name in outputs]
            + [f"XDUT {' '.join(order).lower()} {cell}", f".tran 5p {STOP_NS}n", measure])


def case_label(case):
    output, state = case
    return f"_{output}_" + "".join(f"{name}{level}" for name, level in state.items())


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; the unit tests run after make library")
    return path


def least_working(cell, high, liberty_width, folder):
    """The greatest over the clock slews of the least fraction of the Liberty width at which the cell works,
    with the slew and the cases that fail one fraction lower, as least_fraction gives it."""
    corner, _ = runner.corners()["tt"]
    vdd = corner.vdd
    tag = "high" if high else "low"
    path = netlist(cell)
    order = cells.ports(path, cell)

    references = {}
    if cell in SEQUENTIAL:
        deck = SEQUENTIAL[cell]
        runs = [runner.Run(f"reference_{tag}_{slew}", "\n".join(deck(REFERENCE_NS, high, ramp_ns(slew))[0]),
                           (path,), ("cross0", "cross1"), corner) for slew in CLOCK_SLEWS_NS]
        done = runner.run_all(runs, folder)
        for slew, run in zip(CLOCK_SLEWS_NS, runs):
            capture = deck(REFERENCE_NS, high, ramp_ns(slew))[1]
            references[slew] = max(done[run.name][name] * 1e9 - capture for name in ("cross0", "cross1"))

    runs, measures = {}, ("at0", "after0", "at1", "after1") if cell in SEQUENTIAL else ("out",)
    cases = list(range(len(EVALUATING[cell]))) if cell in EVALUATING else [None]
    for slew in CLOCK_SLEWS_NS:
        for fraction in FRACTIONS:
            width = fraction * liberty_width
            for case in cases:
                if cell in SEQUENTIAL:
                    body = SEQUENTIAL[cell](width, high, ramp_ns(slew), references[slew])[0]
                    label = ""
                else:
                    body = domino_deck(cell, order, EVALUATING[cell][case], width, high, ramp_ns(slew))
                    label = case_label(EVALUATING[cell][case])
                runs[slew, fraction, case] = runner.Run(f"{cell}_{tag}_{slew}_{fraction}{label}", "\n".join(body),
                                                        (path,), measures, corner)
    done = runner.run_all(list(runs.values()), folder)

    def works(values):
        if cell == "ibd_plat_1":
            at0, after0, at1, after1 = values
            return min(at0, after0) >= 0.9 * vdd and max(at1, after1) <= 0.1 * vdd
        if cell == "ibd_dff2_1":
            return min(values) >= 0.9 * vdd
        return values[0] >= 0.9 * vdd if high else values[0] <= 0.1 * vdd

    passed = {key: works([done[run.name][name] for name in measures]) for key, run in runs.items()}
    found = least_fraction(passed, cases)
    if found is None:
        return None
    fraction, slew, failing = found
    stored = "both levels" if cell == "ibd_plat_1" else "both bits"
    return fraction, slew, [EVALUATING[cell][case] if cell in EVALUATING else stored for case in failing]


# Decks of the cells that store: each gives the pulse's body and the 50 % point that starts the capture
SEQUENTIAL = {
    "ibd_dff2_1": flop_deck,
    "ibd_plat_1": lambda width, high, ramp, deadline=None: latch_deck(width, ramp, deadline),
}
CLOCK_PINS = {"ibd_plat_1": "P"}


def least_fraction(passed, cases):
    """From whether each (clock slew, fraction, case) works, the least fraction at which every case works at
    each slew, and the greatest of these with its slew and the cases that fail one swept fraction lower. The
    slew listed first keeps a tie. None where no fraction works at some slew."""
    found = []
    for slew in CLOCK_SLEWS_NS:
        passing = [fraction for fraction in FRACTIONS if all(passed[slew, fraction, case] for case in cases)]
        if not passing:
            return None
        least = min(passing)
        lower = [fraction for fraction in FRACTIONS if fraction < least]
        failing = [case for case in cases if lower and not passed[slew, lower[-1], case]]
        found.append((least, slew, failing))
    return max(found, key=lambda entry: entry[0])


def sits_above(found):
    return found is not None and LEAST <= found[0] <= MOST


def liberty_width(path, cell, pulse_kind):
    found = read(path).cells.get(cell)
    clock = found.pins.get(CLOCK_PINS.get(cell, "CLK")) if found else None
    text = clock.attributes.get(f"min_pulse_width_{pulse_kind}") if clock else None
    try:
        return float(text)
    except (TypeError, ValueError):
        raise CharacteriseError(f"{path}: {cell} gives min_pulse_width_{pulse_kind} as {text!r}") from None


@pytest.mark.parametrize("cell, pulse_kind", [(cell, kind) for cell in ("ibd_dff2_1", "ibd_dand2_1", "ibd_dor2_1",
                                                                         "ibd_dxor2_1") for kind in ("high", "low")]
                         + [("ibd_plat_1", "high")])
def test_liberty_pulse_width_sits_just_above_the_least_working_width(cell, pulse_kind, tmp_path):
    width = liberty_width(LIBERTY, cell, pulse_kind)
    found = least_working(cell, pulse_kind == "high", width, tmp_path)
    assert found is not None, f"{cell} fails at every swept {pulse_kind} pulse up to {max(FRACTIONS)} x {width} ns"
    fraction, slew, failing = found
    print(f"{cell} min_pulse_width_{pulse_kind}, tt: Liberty {width:.4f} ns, works from {fraction} x = "
          f"{fraction * width:.4f} ns at a clock slew of {slew} ns, failing one step lower: {failing or 'none swept'}")
    assert sits_above(found), f"{cell} works from {fraction} of its Liberty {pulse_kind} pulse width"


@pytest.mark.parametrize("cell", ["ibd_dff2_1", "ibd_plat_1"])
@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_a_liberty_width_off_by_two_is_caught(cell, scale, tmp_path):
    width = liberty_width(LIBERTY, cell, "high")
    assert not sits_above(least_working(cell, True, scale * width, tmp_path))


# SELECTION
def sweep(least_by_case):
    """Whether each (slew, fraction, case) works, where each case works from its own least fraction."""
    return {(slew, fraction, case): fraction >= least_by_case[slew][case]
            for slew in CLOCK_SLEWS_NS for fraction in FRACTIONS for case in least_by_case[slew]}


@pytest.mark.parametrize("first, second, slow", [(0.9, 0.7, 0), (0.7, 0.9, 1)])
def test_the_slowest_case_sets_the_fraction(first, second, slow):
    least = {slew: {0: first, 1: second} for slew in CLOCK_SLEWS_NS}
    least[0.02] = {0: 0.6, 1: 0.6}
    assert least_fraction(sweep(least), [0, 1]) == (0.9, 0.16, [slow])


@pytest.mark.parametrize("fractions, expected", [((0.8, 1.0, 0.9), 0.16), ((1.0, 0.9, 0.8), 0.02),
                                                 ((0.8, 0.9, 1.0), 1.0)])
def test_the_slowest_clock_slew_sets_the_fraction(fractions, expected):
    least = {slew: {0: fraction} for slew, fraction in zip(CLOCK_SLEWS_NS, fractions)}
    assert least_fraction(sweep(least), [0]) == (1.0, expected, [0])


def test_a_case_that_never_works_at_one_slew_gives_no_fraction():
    least = {slew: {0: 0.8, 1: 0.8} for slew in CLOCK_SLEWS_NS}
    least[1.0][1] = 9.0
    assert least_fraction(sweep(least), [0, 1]) is None


def test_a_missing_sweep_result_fails():
    passed = sweep({slew: {0: 0.8} for slew in CLOCK_SLEWS_NS})
    del passed[0.16, 0.9, 0]
    with pytest.raises(KeyError):
        least_fraction(passed, [0])


@pytest.mark.parametrize("fraction, expected", [(0.7, False), (0.8, True), (1.1, True), (1.2, False)])
def test_a_fraction_one_step_past_either_limit_fails(fraction, expected):
    assert sits_above((fraction, 0.16, [])) is expected
    assert not sits_above(None)


# XOR2 CASES
XOR_ORDER = ["A", "A_N", "B", "B_N", "CLK", "Y", "Y_N", "VDD", "VSS"]


@pytest.mark.parametrize("cell", sorted(EVALUATING))
def test_the_evaluating_states_are_those_the_characteriser_takes(cell):
    spec = cells.load_table().cells[cell]
    inputs = sorted({name for _, state in EVALUATING[cell] for name in state}) + ["CLK"]
    planned = sorted((arc.output, tuple(sorted(state))) for arc in domino.domino_arcs(spec, inputs)
                     if arc.pin == "CLK" for state in arc.side_states)
    assert sorted((output, tuple(sorted(state.items()))) for output, state in EVALUATING[cell]) == planned


@pytest.mark.parametrize("state, message", [
    ({"A": 1, "A_N": 1, "B": 0, "B_N": 1}, "A and A_N are both high"),
    ({"A": 1, "A_N": 0, "B": 1, "B_N": 1}, "B and B_N are both high"),
    ({"A": 1, "A_N": 0, "B": 0}, r"sets \['A', 'A_N', 'B'\]"),
    ({"A": 1, "A_N": 0, "B": 0, "B_N": 1, "C": 0}, r"sets \['A', 'A_N', 'B', 'B_N', 'C'\]"),
])
def test_an_illegal_or_incomplete_xor2_state_is_refused(state, message):
    with pytest.raises(CharacteriseError, match=message):
        domino_deck("ibd_dxor2_1", XOR_ORDER, ("Y", state), 0.5, True, ramp_ns(0.16))


def test_each_xor2_deck_drives_every_rail_and_loads_both_outputs():
    for case in EVALUATING["ibd_dxor2_1"]:
        deck = "\n".join(domino_deck("ibd_dxor2_1", XOR_ORDER, case, 0.5, False, ramp_ns(0.16)))
        for name, level in case[1].items():
            assert f"V{name} {name.lower()} 0 {'{vdd}' if level else 0}\n" in deck
        assert "CY y 0 12f\nCY_N y_n 0 12f\n" in deck
        assert f"MIN v({case[0].lower()}) " in deck
        assert "XDUT a a_n b b_n clk y y_n vdd vss ibd_dxor2_1" in deck


@pytest.mark.parametrize("cell, message", [
    ("ibd_dgarbled_1", "ibd_dgarbled_1 gives min_pulse_width_high as 'O.5'"),
    ("ibd_dbare_1", "ibd_dbare_1 gives min_pulse_width_high as None"),
    ("ibd_dnoclock_1", "ibd_dnoclock_1 gives min_pulse_width_high as None"),
    ("ibd_dxor2_1", "ibd_dxor2_1 gives min_pulse_width_high as None"),
])
def test_a_missing_or_garbled_liberty_width_fails(cell, message):
    path = ROOT / "tests" / "cases" / "pulse_widths" / "widths.lib"
    assert liberty_width(path, "ibd_dgiven_1", "high") == 0.5
    with pytest.raises(CharacteriseError, match=message):
        liberty_width(path, cell, "high")
