import itertools
import math
import re
import subprocess
from pathlib import Path

import pytest

from ibdomino import verilog
from ibdomino.characterise import cells, constraints, domino, liberty, runner
from ibdomino.characterise.logic import Function
from ibdomino.characterise.runner import CharacteriseError, Corner, Run
from ibdomino.liberty_reader import read
from tools import tool

ROOT = Path(__file__).resolve().parent.parent
TT = Corner("tt", "tt", 1.2, 25)
VDD = TT.vdd
CASES = ROOT / "tests" / "cases"
NETLIST = CASES / "characterise" / "ibd_dxcase_1.spice"
OR_NETLIST = CASES / "characterise" / "ibd_dcase_1.spice"
PRODUCT = CASES / "constraints" / "ibd_dxproduct_1.spice"
SCHEMATIC = ROOT / "schematic" / "ibd_dxor2_1.spice"
GOLDEN = CASES / "characterise" / "one_output_tt.lib"
SLEWS = (0.02, 0.06, 0.16, 0.4, 1.0)
LOADS = (0.001, 0.004, 0.012)
LEAK_PW = 100.0

FUNCTIONS = {"Y": "(A & B_N) | (A_N & B)", "Y_N": "(A & B) | (A_N & B_N)"}
LEGAL = "!(A & A_N) & !(B & B_N)"
INPUTS = ["A", "A_N", "B", "B_N", "CLK"]
DATA = INPUTS[:-1]


def spec_of(name="ibd_dxcase_1", legal=LEGAL, outputs=FUNCTIONS):
    return cells.CellSpec(name, "domino", dict(outputs), LOADS, "CLK", 30.0, (), legal)


DXOR = spec_of()


def legal(state):
    return not (state["A"] and state["A_N"]) and not (state["B"] and state["B_N"])


def tagged(text):
    """The state of a run name's tag, such as A0_A_N1_B0_B_N1_CLK1."""
    return {name: int(level) for name, level in re.findall(r"([A-Z]\w*?)([01])(?:_|$)", text)}


# TABLE ENTRY
ENTRY = ('[[cell]]\nname = "ibd_dxor2_1"\nkind = "domino"\nclock = "CLK"\n'
         'outputs = {Y = "(A & B_N) | (A_N & B)", Y_N = "(A & B) | (A_N & B_N)"}\n'
         'legal = "!(A & A_N) & !(B & B_N)"\n'
         'load_pf = [0.001, 0.004, 0.012, 0.04, 0.12]\nmax_capacitance_pf = 0.12\nsettle_ns_per_pf = 30.0\n')
HEAD = "slew_ns = [0.02, 0.06, 0.16, 0.4, 1.0]\nmax_transition_ns = 1.0\n"


def test_the_library_table_holds_the_xor2_on_its_rails():
    spec = cells.load_table().cells["ibd_dxor2_1"]
    assert (spec.kind, spec.clock, spec.outputs, spec.legal) == ("domino", "CLK", FUNCTIONS, LEGAL)
    assert spec.loads == cells.load_table().cells["ibd_dor2_1"].loads
    assert all("^" not in text for text in spec.outputs.values())


def test_the_dual_rail_entry_loads(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(HEAD + ENTRY)
    assert cells.load_table(path).cells["ibd_dxor2_1"].legal == LEGAL


@pytest.mark.parametrize("old, new, message", [
    ('legal = "!(A & A_N) & !(B & B_N)"\n', "", "the outputs name both rails of A, B, so the cell needs a legal expression"),
    ('"!(A & A_N) & !(B & B_N)"', '"!(A & A_N) & !(B & B_N"', "unbalanced"),
    ('"!(A & A_N) & !(B & B_N)"', '"!(A & A_N) & & !(B & B_N)"', "unexpected '&'"),
    ('"!(A & A_N) & !(B & B_N)"', '""', "legal must be a logic expression"),
    ('"!(A & A_N) & !(B & B_N)"', "1", "legal must be a logic expression"),
    ('"!(A & A_N) & !(B & B_N)"', '"!(A & A_N) & CLK"', "names CLK, and it may name data inputs only"),
    ('"!(A & A_N) & !(B & B_N)"', '"!(A & A_N) & !Y_N"', "names Y_N, and it may name data inputs only"),
    ('"!(A & A_N) & !(B & B_N)"', '"A & !A"', "admits no input state"),
    ('kind = "domino"\nclock = "CLK"\n', "", "only a domino cell has a legal expression"),
], ids=["missing", "unbalanced", "garbled", "empty", "number", "names_clock", "names_output", "admits_none",
        "static_cell"])
def test_a_missing_or_garbled_legal_expression_fails(tmp_path, old, new, message):
    assert ENTRY.count(old) == 1
    path = tmp_path / "cells.toml"
    path.write_text(HEAD + ENTRY.replace(old, new))
    with pytest.raises(CharacteriseError, match=re.escape(message)):
        cells.load_table(path)


def test_a_legal_expression_naming_no_data_input_of_the_netlist_fails():
    with pytest.raises(CharacteriseError, match="names C, not a data input"):
        domino.plan(spec_of(legal="!(A & A_N) & !C"), TT, NETLIST, SLEWS)


# STATE FILTER
def driven(run):
    """The levels that a deck drives onto each data input, 0 and 1 for a pin that ramps."""
    levels = {}
    for name, node, value in re.findall(r"^V(\w+) (\w+) 0 (.*)$", run.body, re.M):
        if name in ("DD", "SS", "SWEEP", "CLK") or node == "clk":
            continue
        assert value in ("0", "{vdd}") or value.startswith("PWL("), f"{run.name}: V{name} drives '{value}'"
        levels[node.upper()] = {0, 1} if value.startswith("PWL(") else {int(value == "{vdd}")}
    return levels


def every_run(spec, netlist=NETLIST):
    """Every run of a domino cell at tt, the constraint searches of both passes included."""
    runs = domino.plan(spec, TT, netlist, SLEWS) + constraints.plan(spec, TT, netlist, SLEWS)
    middle = {run.name: {"constraint": 0.1e-9, "step": 1e-12} for run in runs if run.name.endswith(("/d1_c1", "/c1"))}
    return runs + constraints.plan(spec, TT, netlist, SLEWS, middle)


def test_no_run_drives_an_illegal_state():
    """Every deck of the plan, arcs, leakage, capacitance, energy and constraint searches alike, holds each
    data input at the levels it drives, and every combination of them is legal."""
    runs = every_run(DXOR)
    assert len({run.name for run in runs}) == len(runs)
    for run in runs:
        levels = driven(run)
        assert sorted(levels) == DATA, run.name
        for combination in itertools.product(*(sorted(levels[pin]) for pin in DATA)):
            assert legal(dict(zip(DATA, combination))), (run.name, combination)


def test_every_legal_state_has_its_leakage_run_and_no_other():
    states = [tagged(run.name.split("/")[-1]) for run in domino.plan(DXOR, TT, NETLIST, SLEWS)
              if "/leakage/" in run.name]
    expected = [dict(zip(INPUTS, bits)) for bits in itertools.product((0, 1), repeat=5)]
    assert states == [state for state in expected if legal(state)]
    assert len(states) == 3 * 3 * 2


@pytest.mark.parametrize("stand_in, evaluating", [
    ("", ((("A", 0), ("B", 1)), (("A", 1), ("B", 0)), (("A", 1), ("B", 1)))),
    ("!(A & B)", ((("A", 0), ("B", 1)), (("A", 1), ("B", 0)))),
])
def test_a_stand_in_legal_expression_takes_its_states_out_of_every_run(stand_in, evaluating):
    """An OR2 whose inputs may not both be high loses that state from its clock arc, its leakage and its
    pulse widths, and keeps its data arcs, whose other input is low."""
    spec = cells.CellSpec("ibd_dcase_1", "domino", {"Y": "A | B"}, LOADS, "CLK", 30.0, (), stand_in)
    clock, data_a, data_b = domino.domino_arcs(spec, ["A", "B", "CLK"])
    assert clock.side_states == evaluating
    assert data_a.side_states == ((("B", 0),),) and data_b.side_states == ((("A", 0),),)
    both_high = [run.name for run in every_run(spec, OR_NETLIST) if driven(run) == {"A": {1}, "B": {1}}]
    assert bool(both_high) == (not stand_in)


def test_an_expression_that_leaves_an_output_no_legal_state_fails():
    spec = cells.CellSpec("ibd_dcase_1", "domino", {"Y": "A & B"}, LOADS, "CLK", 30.0, (), "!(A & B)")
    with pytest.raises(CharacteriseError, match="output Y never evaluates"):
        domino.plan(spec, TT, OR_NETLIST, SLEWS)


# ARCS
def test_each_rail_has_a_clock_arc_and_a_positive_data_arc_of_each_input():
    found = domino.domino_arcs(DXOR, INPUTS)

    def state(**levels):
        return tuple(sorted(levels.items()))

    assert [(arc.pin, arc.output, arc.sense, arc.side_states) for arc in found] == [
        ("CLK", "Y", "positive_unate", (state(A=0, A_N=1, B=1, B_N=0), state(A=1, A_N=0, B=0, B_N=1))),
        ("A", "Y", "positive_unate", (state(A_N=0, B=0, B_N=1),)),
        ("A_N", "Y", "positive_unate", (state(A=0, B=1, B_N=0),)),
        ("B", "Y", "positive_unate", (state(A=0, A_N=1, B_N=0),)),
        ("B_N", "Y", "positive_unate", (state(A=1, A_N=0, B=0),)),
        ("CLK", "Y_N", "positive_unate", (state(A=0, A_N=1, B=0, B_N=1), state(A=1, A_N=0, B=1, B_N=0))),
        ("A", "Y_N", "positive_unate", (state(A_N=0, B=1, B_N=0),)),
        ("A_N", "Y_N", "positive_unate", (state(A=0, B=0, B_N=1),)),
        ("B", "Y_N", "positive_unate", (state(A=1, A_N=0, B_N=0),)),
        ("B_N", "Y_N", "positive_unate", (state(A=0, A_N=1, B=0),))]


def test_without_the_legal_expression_a_data_arc_has_illegal_side_states():
    """The filter is what leaves one side state to each data arc, which the constraint search needs."""
    found = domino.domino_arcs(spec_of(legal=""), INPUTS)
    assert len(next(arc for arc in found if (arc.pin, arc.output) == ("A", "Y")).side_states) == 3
    with pytest.raises(CharacteriseError, match="A evaluates Y in 3 side states"):
        constraints.data_pins(spec_of(legal=""), INPUTS)


# COLLECTED TABLES
def fake_results(spec=DXOR, delay_of=lambda run, tag: 1e-11, charge_of=lambda run, tag: 2e-15):
    """Results of every domino run of a cell that precharges, evaluates and settles, with delays in s from
    delay_of(run name, edge tag) and input charges in C from charge_of."""
    results = {}
    for run in domino.plan(spec, TT, NETLIST, SLEWS):
        if "/leakage/" in run.name:
            state = tagged(run.name.split("/")[-1])
            values = {name: 0.0 for name in run.measures}
            values["idd"] = -LEAK_PW * 1e-12 / VDD
            for output, text in spec.outputs.items():
                values[f"level_{output.lower()}"] = VDD if state["CLK"] and Function(text)(state) else 0.0
        else:
            values = {"held": 0.0, "delay_a": delay_of(run.name, "a"), "slew_a": 2e-11, "qdd_a": -1e-14,
                      "qin_a": -charge_of(run.name, "a"), "end_a": VDD, "qin_b": charge_of(run.name, "b"),
                      "end_b": 0.0}
            if "delay_b" in run.measures:
                values.update({"delay_b": delay_of(run.name, "b"), "slew_b": 3e-11, "qdd_b": -5e-15})
        results[run.name] = values
    return results


def collect(results=None):
    return domino.collect(DXOR, TT, NETLIST, SLEWS, fake_results() if results is None else results, 1.0)


def arc_of(data, pin, output):
    return next(arc for arc in data.arcs if (arc.pin, arc.output) == (pin, output))


def test_both_rails_are_written_as_functions_of_the_rails():
    data = collect()
    assert data.outputs == {"Y": "((A & B_N) | (A_N & B)) & CLK", "Y_N": "((A & B) | (A_N & B_N)) & CLK"}
    assert [(arc.pin, arc.output, arc.kind) for arc in data.arcs] == [
        (pin, output, "combinational" if pin == "CLK" else "combinational_rise")
        for output in ("Y", "Y_N") for pin in ("CLK", "A", "A_N", "B", "B_N")]
    assert all(arc.sense == "positive_unate" for arc in data.arcs)
    assert sorted(data.leakage) == sorted(tuple(sorted(dict(zip(INPUTS, bits)).items()))
                                          for bits in itertools.product((0, 1), repeat=5)
                                          if legal(dict(zip(INPUTS, bits))))


@pytest.mark.parametrize("output, states", [
    ("Y", ("A0_A_N1_B1_B_N0", "A1_A_N0_B0_B_N1")), ("Y_N", ("A0_A_N1_B0_B_N1", "A1_A_N0_B1_B_N0"))])
@pytest.mark.parametrize("slow", [0, 1])
def test_each_rail_takes_its_slowest_legal_evaluating_state(output, states, slow):
    def delay_of(name, tag):
        if f"/CLK_{output}/" not in name:
            return 1e-11
        return 5e-11 if name.split("/")[3] == states[slow] else 2e-11

    arc = arc_of(collect(fake_results(delay_of=delay_of)), "CLK", output)
    assert arc.tables["cell_rise"].values == [[0.05] * 3] * 5
    assert arc.tables["cell_fall"].values == [[0.05] * 3] * 5
    assert {cells._state_tag(state) for state in arc.states.values()} == {states[slow]}


@pytest.mark.parametrize("larger", ["Y", "Y_N"])
def test_a_pin_that_evaluates_both_rails_takes_the_greater_charge_of_each_edge(larger):
    """A's rise charge is larger through one rail and its fall charge through the other, in both orders."""
    def charge_of(name, tag):
        if name.split("/")[2] not in ("A_Y", "A_Y_N"):
            return 2e-15
        rail = name.split("/")[2][2:]
        if tag == "a":
            return 3e-15 if rail == larger else 2e-15
        return 2e-15 if rail == larger else 4e-15

    data = collect(fake_results(charge_of=charge_of))
    assert data.capacitance["A"] == pytest.approx((3e-3 / VDD, 4e-3 / VDD))
    assert data.capacitance["B"] == pytest.approx((2e-3 / VDD, 2e-3 / VDD))


def test_a_rail_left_high_in_a_leakage_state_fails():
    results = fake_results()
    name = next(name for name in results if name.endswith("/leakage/A1_A_N0_B1_B_N0_CLK1"))
    assert results[name]["level_y_n"] == VDD and results[name]["level_y"] == 0.0
    results[name]["level_y"] = VDD
    with pytest.raises(CharacteriseError, match=f"run {re.escape(name)}: output Y stands at 1.2 V, not at the 0 V"):
        collect(results)


def test_a_missing_rail_run_fails():
    results = fake_results()
    del results[next(name for name in results if "/B_N_Y_N/" in name)]
    with pytest.raises(CharacteriseError, match="B_N_Y_N/.*: no result"):
        collect(results)


# CONSTRAINTS
def constraint_results(values_of, spec=DXOR):
    first = constraints.plan(spec, TT, NETLIST, SLEWS)
    results = {run.name: {"constraint": values_of(run.name) * 1e-9, "step": 1e-12} for run in first}
    for run in constraints.plan(spec, TT, NETLIST, SLEWS, results):
        results[run.name] = {"constraint": values_of(run.name) * 1e-9, "step": 1e-12}
    return results


def test_each_rail_is_searched_with_its_own_side_state():
    runs = [run for run in every_run(DXOR) if "/setup_" in run.name or "/hold_" in run.name]
    assert len(runs) == 4 * 2 * len(constraints.KINDS) * 9
    for pin, output, side in constraints.data_pins(DXOR, INPUTS):
        searched = [run for run in runs if f"/{pin}_CLK/{output}/" in run.name]
        assert len(searched) == len(constraints.KINDS) * 9
        for run in searched:
            assert f"CLOAD {output.lower()} 0 " in run.body
            assert driven(run) == {**{name: {level} for name, level in side}, pin: {0, 1}}, run.name


def test_pulse_widths_are_searched_on_each_rail_in_each_legal_evaluating_state():
    pulses = [run.name for run in constraints.plan(DXOR, TT, NETLIST, SLEWS) if "/pulse_" in run.name]
    assert sorted(pulses) == sorted(f"tt/ibd_dxcase_1/pulse_{pulse}/CLK/{output}/{state}/c1"
                                    for pulse in constraints.PULSES
                                    for output, states in (("Y", ("A0_A_N1_B1_B_N0", "A1_A_N0_B0_B_N1")),
                                                           ("Y_N", ("A0_A_N1_B0_B_N1", "A1_A_N0_B1_B_N0")))
                                    for state in states)


def entry(name):
    """A part of a constraint's fake value that tells its grid point, 0 for a pulse width."""
    match = re.search(r"d(\d)_c(\d)$", name)
    return int(match[1]) * 0.01 + int(match[2]) * 0.001 if match else 0.0


@pytest.mark.parametrize("larger", ["Y", "Y_N"])
def test_each_constraint_entry_is_the_greater_of_the_two_rails(larger):
    """A's tables are larger by 1 ps through one rail at every entry but the corner d0_c0, where the other
    rail is, in both orders. B's two rails tie, and the first rail keeps the tie."""
    def values_of(name):
        if "/pulse_" in name:
            return 0.3
        rail = "Y_N" if "/Y_N/" in name else "Y"
        base = 0.1 + entry(name)
        if "/A_CLK/" not in name:
            return base
        if name.endswith("d0_c0"):
            return base + (0.0 if rail == larger else 0.2)
        return base + (0.001 if rail == larger else 0.0)

    tables, _ = constraints.collect(DXOR, TT, NETLIST, SLEWS, constraint_results(values_of))
    assert [(table.pin, table.timing_type) for table in tables] == [
        (pin, kind.timing_type) for pin in DATA for kind in constraints.KINDS]
    other = "Y" if larger == "Y_N" else "Y_N"
    for table in (table for table in tables if table.pin == "A"):
        assert table.values[0][0] == pytest.approx(0.3)
        assert table.values[2][1] == pytest.approx(0.1 + 0.021 + 0.001)
        assert table.outputs[0][0] == other and table.outputs[2][1] == larger
    for table in (table for table in tables if table.pin == "B"):
        assert table.values[1][2] == pytest.approx(0.112)
        assert table.outputs == [["Y"] * 3] * 3


@pytest.mark.parametrize("slow", ["Y", "Y_N"])
def test_the_pulse_widths_are_the_greatest_over_both_rails(slow):
    def values_of(name):
        if "/pulse_" not in name:
            return 0.05
        width = 0.4 if f"/CLK/{slow}/" in name else 0.25
        return width + (0.0 if "/pulse_high/" in name else 1.0)

    _, widths = constraints.collect(DXOR, TT, NETLIST, SLEWS, constraint_results(values_of))
    assert widths == {"high": pytest.approx(0.4), "low": pytest.approx(1.4)}


def test_a_missing_rail_search_fails():
    results = constraint_results(lambda name: 0.1)
    name = next(name for name in results if name.endswith("hold_rise/B_N_CLK/Y_N/d2_c0"))
    del results[name]
    with pytest.raises(CharacteriseError, match=f"{re.escape(name)}: no result"):
        constraints.collect(DXOR, TT, NETLIST, SLEWS, results)


# Y = A CLK / VDD with equal ramps, as the single-rail stand-in gives it in tests/test_constraints.py
RAMP = cells.ramp_ns(SLEWS[2])
LIMITS = {"setup_rise": 2 * RAMP * (math.sqrt(constraints.HIGH_LEVEL) - 0.5),
          "setup_fall": 2 * RAMP * (0.5 - math.sqrt(constraints.LOW_LEVEL)),
          "hold_fall": 2 * RAMP * (math.sqrt(constraints.HIGH_LEVEL) - 0.5),
          "hold_rise": 2 * RAMP * (0.5 - math.sqrt(constraints.LOW_LEVEL))}


def test_the_search_of_each_rail_finds_its_limit_with_the_planned_state(tmp_path):
    """On a stand-in whose rails are products of their rails and CLK, the middle point of each data
    constraint of each rail lands on the closed-form limit, which holds only in the side state that lets the
    pin alone decide that rail."""
    spec = spec_of("ibd_dxproduct_1")
    runs = [run for run in constraints.plan(spec, TT, PRODUCT, SLEWS) if "/pulse_" not in run.name]
    assert len(runs) == 8 * len(LIMITS)
    found = runner.run_all(runs, tmp_path, jobs=3)
    for run in runs:
        value, step = (found[run.name][name] * 1e9 for name in ("constraint", "step"))
        limit = LIMITS[run.name.split("/")[2]]
        assert limit - 0.0005 <= value <= limit + step + 0.0005, run.name


def test_a_rail_searched_in_the_other_rail_side_state_is_not_bracketed(tmp_path):
    """With B high instead of B_N, A evaluates Y_N and not Y, so Y stays low at both ends of the setup of
    falling A and the search stops."""
    spec = spec_of("ibd_dxproduct_1")
    kind = next(kind for kind in constraints.KINDS if kind.name == "setup_fall")
    order = ["A", "A_N", "B", "B_N", "CLK", "Y", "Y_N", "VDD", "VSS"]
    run = constraints.data_run(spec, order, kind, "A", "Y", (("A_N", 0), ("B", 1), ("B_N", 0)),
                               constraints.constraint_slews(SLEWS), 1, 1, constraints.FIRST_BRACKET_NS["data"], TT,
                               PRODUCT)
    with pytest.raises(CharacteriseError, match="not bracketed, the low end passes"):
        runner.execute(run, tmp_path)


# LIBERTY AND VERILOG
def written(tmp_path):
    """A tt Liberty of the XOR2 from fake runs, each arc's delays distinct by pin, rail and grid point."""
    pins = {pin: index for index, pin in enumerate(INPUTS)}

    def delay_of(name, tag):
        pin_output = name.split("/")[2]
        output = "Y_N" if pin_output.endswith("_Y_N") else "Y"
        pin = pin_output[:-len(output) - 1]
        return (10 * (pins[pin] + 1) + (5 if output == "Y_N" else 0) + (50 if tag == "b" else 0)
                + 0.1 * int(name[-4]) + 0.01 * int(name[-1])) * 1e-11

    data = domino.collect(DXOR, TT, NETLIST, SLEWS, fake_results(delay_of=delay_of), 24.19)
    data.constraints, data.pulse_widths = constraints.collect(
        DXOR, TT, NETLIST, SLEWS, constraint_results(lambda name: (0.2 if "/Y_N/" in name else 0.1) + entry(name)))
    data.clock = "CLK"
    spec = cells.LibrarySpec(SLEWS, 1.0, {DXOR.name: DXOR})
    path = tmp_path / "ibdomino_tt_1p20V_25C.lib"
    path.write_text(liberty.library(path.stem, TT, spec, [data]))
    return path, data


def test_the_liberty_gives_both_rails_with_their_arcs_and_constraints(tmp_path):
    path, data = written(tmp_path)
    cell = read(path).cells["ibd_dxcase_1"]
    for output in ("Y", "Y_N"):
        pin = cell.pins[output]
        assert pin.attributes["direction"] == "output"
        assert pin.attributes["function"] == f"({FUNCTIONS[output]}) & CLK"
        timing = {arc.related_pins[0]: arc for arc in pin.timing}
        assert list(timing) == ["CLK", "A", "A_N", "B", "B_N"]
        assert timing["CLK"].timing_type == "combinational"
        for name in DATA:
            assert timing[name].timing_type == "combinational_rise"
            assert timing[name].attributes["timing_sense"] == "positive_unate"
            assert sorted(timing[name].tables) == ["cell_rise", "rise_transition"]
            expected = arc_of(data, name, output).tables["cell_rise"].values
            for row, values in zip(timing[name].tables["cell_rise"].values, expected):
                assert row == pytest.approx(values)
    for name in DATA:
        groups = [(arc.timing_type, sorted(arc.tables)) for arc in cell.pins[name].timing]
        assert groups == [("setup_rising", ["fall_constraint"]), ("hold_rising", ["fall_constraint"]),
                          ("setup_falling", ["rise_constraint"]), ("hold_falling", ["rise_constraint"])]
        # Y_N's searches are the larger here
        assert cell.pins[name].timing[0].tables["fall_constraint"].values[1][1] == pytest.approx(0.211)
    clock = cell.pins["CLK"].attributes
    assert (clock["min_pulse_width_high"], clock["min_pulse_width_low"]) == ("0.2", "0.2")


def test_the_specify_block_holds_both_rails_and_every_constraint(tmp_path):
    path, _ = written(tmp_path)
    models = tmp_path / "models"
    models.mkdir()
    model = (ROOT / "verilog" / "model" / "ibd_dxor2_1.v").read_text()
    (models / "ibd_dxcase_1.v").write_text(model.replace("ibd_dxor2_1", "ibd_dxcase_1"))
    (out,) = verilog.write(path, tmp_path / "verilog", ["ibd_dxcase_1"], models)
    text = out.read_text()
    block = text[text.index("  specify\n"):text.index("  endspecify\n")]
    # entries at the second slew and third load, in ns: 10 per pin, 5 more for Y_N and 50 more for the fall
    assert "    (CLK => Y) = (0.501, 1.001);\n" in block
    assert "    (CLK => Y_N) = (0.551, 1.051);\n" in block
    for pin, delay in (("A", 0.101), ("A_N", 0.201), ("B", 0.301), ("B_N", 0.401)):
        assert f"    (posedge {pin} => (Y +: {pin})) = {delay:.3f};\n" in block
        assert f"    (posedge {pin} => (Y_N +: {pin})) = {delay + 0.05:.3f};\n" in block
        assert f"    $setuphold(posedge CLK, negedge {pin}, 0.211, 0.211);\n" in block
        assert f"    $setuphold(negedge CLK, posedge {pin}, 0.211, 0.211);\n" in block
    assert "    $width(posedge CLK, 0.200);\n    $width(negedge CLK, 0.200);\n" in block
    assert block.count("=>") == 10 and block.count("$setuphold") == 8 and block.count("$width") == 2

    compiled = subprocess.run([tool("iverilog"), "-o", str(tmp_path / "model.vvp"), str(out)], capture_output=True,
                              text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr


# ONE OUTPUT
def fake_value(name, scale):
    return (sum(place * ord(letter) for place, letter in enumerate(name, 1)) % 97 + 10) * scale


def one_output_library():
    """The tt Liberty of an OR2 from fixed fake runs, constraints included."""
    spec = cells.CellSpec("ibd_dcase_1", "domino", {"Y": "A | B"}, LOADS, "CLK", 30.0)
    results = {}
    for run in domino.plan(spec, TT, OR_NETLIST, SLEWS):
        if "/leakage/" in run.name:
            state = tagged(run.name.split("/")[-1])
            values = {key: 0.0 for key in run.measures}
            values["idd"] = -fake_value(run.name, 1e-12) / VDD
            values["level_y"] = VDD if state["CLK"] and (state["A"] or state["B"]) else 0.0
        else:
            values = {"held": 0.0, "delay_a": fake_value(run.name, 1e-12), "slew_a": fake_value(run.name, 2e-12),
                      "qdd_a": -fake_value(run.name, 1e-15), "qin_a": -fake_value(run.name + "a", 1e-17),
                      "end_a": VDD, "qin_b": fake_value(run.name + "b", 2e-17), "end_b": 0.0,
                      "delay_b": fake_value(run.name + "b", 1e-12), "slew_b": fake_value(run.name, 3e-12),
                      "qdd_b": -fake_value(run.name + "b", 1e-15)}
        results[run.name] = {key: value for key, value in values.items() if key in run.measures}
    data = domino.collect(spec, TT, OR_NETLIST, SLEWS, results, 19.35)

    searches = {run.name: {"constraint": fake_value(run.name, 1e-12), "step": 1e-12}
                for run in constraints.plan(spec, TT, OR_NETLIST, SLEWS)}
    for run in constraints.plan(spec, TT, OR_NETLIST, SLEWS, searches):
        searches[run.name] = {"constraint": fake_value(run.name, 1e-12), "step": 1e-12}
    data.constraints, data.pulse_widths = constraints.collect(spec, TT, OR_NETLIST, SLEWS, searches)
    data.clock = "CLK"
    library = cells.LibrarySpec(SLEWS, 1.0, {spec.name: spec})
    return liberty.library("ibdomino_tt_1p20V_25C", TT, library, [data])


def test_a_cell_with_one_output_keeps_its_liberty_byte_for_byte():
    """The characteriser wrote this Liberty from the same fake runs before it took legal states and a second
    output."""
    assert one_output_library() == GOLDEN.read_text()


# SECOND SIMULATION
def test_a_data_delay_of_each_rail_agrees_with_a_transient_of_its_own(tmp_path):
    """On the schematic at tt, A to Y with B_N high and A to Y_N with B high, at the slowest slew and the
    second load: a pulse-driven deck with crossing times of its own gives the same delays."""
    slews, loads = (0.06, 1.0), (0.001, 0.004, 0.012)
    spec = cells.CellSpec("ibd_dxor2_1", "domino", dict(FUNCTIONS), loads, "CLK", 30.0, (), LEGAL)
    order = cells.ports(SCHEMATIC, "ibd_dxor2_1")
    leakage = {tuple(sorted(dict(state).items())): 0.0 for state in domino.legal_states(spec, INPUTS)}
    window = cells.window_ns(1.0, 0.004)
    ramp = 1.0 / 0.6
    for output, other in (("Y", "b_n"), ("Y_N", "b")):
        arc = next(arc for arc in domino.domino_arcs(spec, INPUTS) if (arc.pin, arc.output) == ("A", output))
        (side,) = arc.side_states
        run = domino.data_run(spec, order, arc, side, 1, 1, TT, SCHEMATIC, slews)
        evaluation = domino._evaluation(run, runner.execute(run, tmp_path / output), arc, "CLK", VDD, 0.004, window,
                                        leakage, dict(side))
        sources = [f"V{name} {name.lower()} 0 {1.2 if name.lower() == other else 0}" for name in ("A_N", "B", "B_N")]
        body = "\n".join([
            "VDD vdd 0 1.2", "VSS vss 0 0", *sources, f"VA a 0 PULSE(0 1.2 2n {ramp}n {ramp}n 2n 20n)",
            "VCLK clk 0 PULSE(0 1.2 0.5n 0.1n 0.1n 6n 20n)", "XDUT " + " ".join(order).lower() + " ibd_dxor2_1",
            f"CLOAD {output.lower()} 0 4f", ".tran 1p 8n",
            ".meas tran a_up WHEN v(a)=0.6 RISE=1", f".meas tran y_up WHEN v({output.lower()})=0.6 RISE=1"])
        own = runner.execute(Run(f"tt/ibd_dxor2_1/own_{output}", body, (SCHEMATIC,), ("a_up", "y_up"), TT),
                             tmp_path / f"own_{output}")
        assert evaluation["rise"]["delay"] == pytest.approx((own["y_up"] - own["a_up"]) * 1e9, rel=0.01)
