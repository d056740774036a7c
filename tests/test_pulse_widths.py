from pathlib import Path

import pytest

from ibdomino.characterise import runner
from ibdomino.characterise.cells import ramp_ns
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

# Data states in which each domino cell evaluates, (A, B), written out here apart from the characteriser's
# function. A width must work in all of them.
EVALUATING = {"ibd_dand2_1": [(1, 1)], "ibd_dor2_1": [(1, 0), (0, 1), (1, 1)]}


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


def domino_deck(cell, state, width, high, ramp):
    """A high pulse with the data evaluating must bring Y to 90 %; a low pulse after a full evaluation must
    bring it below 10 %."""
    if high:
        clock = f"PWL(0 0 {pulse(width, True, ramp)})"
        measure = f".meas tran out MAX v(y) FROM={EDGE_NS - ramp:.6g}n TO={STOP_NS - 0.01:.6g}n"
    else:
        clock = f"PWL(0 0 0.2n 0 0.3n {{vdd}} {pulse(width, False, ramp)})"
        measure = f".meas tran out MIN v(y) FROM={EDGE_NS - ramp:.6g}n TO={STOP_NS - 0.01:.6g}n"
    levels = ["{vdd}" if level else "0" for level in state]
    return ["VDD vdd 0 {vdd}", "VSS vss 0 0", f"VCLK clk 0 {clock}", f"VA a 0 {levels[0]}", f"VB b 0 {levels[1]}",
            "CY y 0 12f", f"XDUT a b clk y vdd vss {cell}", f".tran 5p {STOP_NS}n", measure]


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; the unit tests run after make library")
    return path


def least_working(cell, high, liberty_width, folder):
    """The greatest over the clock slews of the least fraction of the Liberty width at which the cell works,
    or None where no fraction of the sweep works at some slew."""
    corner, _ = runner.corners()["tt"]
    vdd = corner.vdd
    tag = "high" if high else "low"
    path = netlist(cell)

    references = {}
    if cell == "ibd_dff2_1":
        runs = [runner.Run(f"reference_{tag}_{slew}", "\n".join(flop_deck(REFERENCE_NS, high, ramp_ns(slew))[0]),
                           (path,), ("cross0", "cross1"), corner) for slew in CLOCK_SLEWS_NS]
        done = runner.run_all(runs, folder)
        for slew, run in zip(CLOCK_SLEWS_NS, runs):
            capture = flop_deck(REFERENCE_NS, high, ramp_ns(slew))[1]
            references[slew] = max(done[run.name][name] * 1e9 - capture for name in ("cross0", "cross1"))

    runs, measures = {}, ("at0", "after0", "at1", "after1") if cell == "ibd_dff2_1" else ("out",)
    states = EVALUATING.get(cell, [None])
    for slew in CLOCK_SLEWS_NS:
        for fraction in FRACTIONS:
            width = fraction * liberty_width
            for state in states:
                if cell == "ibd_dff2_1":
                    body = flop_deck(width, high, ramp_ns(slew), references[slew])[0]
                else:
                    body = domino_deck(cell, state, width, high, ramp_ns(slew))
                label = "" if state is None else "_" + "".join(map(str, state))
                runs[slew, fraction, state] = runner.Run(f"{cell}_{tag}_{slew}_{fraction}{label}", "\n".join(body),
                                                         (path,), measures, corner)
    done = runner.run_all(list(runs.values()), folder)

    def works(values):
        if cell == "ibd_dff2_1":
            return min(values) >= 0.9 * vdd
        return values[0] >= 0.9 * vdd if high else values[0] <= 0.1 * vdd

    least = []
    for slew in CLOCK_SLEWS_NS:
        passing = [fraction for fraction in FRACTIONS
                   if all(works([done[runs[slew, fraction, state].name][name] for name in measures])
                          for state in states)]
        if not passing:
            return None
        least.append(min(passing))
    return max(least)


@pytest.mark.parametrize("cell", ["ibd_dff2_1", "ibd_dand2_1", "ibd_dor2_1"])
@pytest.mark.parametrize("pulse_kind", ["high", "low"])
def test_liberty_pulse_width_sits_just_above_the_least_working_width(cell, pulse_kind, tmp_path):
    width = float(read(LIBERTY).cells[cell].pins["CLK"].attributes[f"min_pulse_width_{pulse_kind}"])
    fraction = least_working(cell, pulse_kind == "high", width, tmp_path)
    assert fraction is not None, f"{cell} fails at every swept {pulse_kind} pulse up to {max(FRACTIONS)} x {width} ns"
    assert LEAST <= fraction <= MOST, f"{cell} works from {fraction} of its Liberty {pulse_kind} pulse width"


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_a_liberty_width_off_by_two_is_caught(scale, tmp_path):
    width = float(read(LIBERTY).cells["ibd_dff2_1"].pins["CLK"].attributes["min_pulse_width_high"])
    fraction = least_working("ibd_dff2_1", True, scale * width, tmp_path)
    assert fraction is None or not LEAST <= fraction <= MOST
