import dataclasses
import math
import re
from pathlib import Path

import pytest

from ibdomino import verilog
from ibdomino.characterise import cells, constraints, liberty, runner
from ibdomino.characterise.cells import CellData, LibrarySpec
from ibdomino.characterise.runner import CharacteriseError, Corner, Run
from ibdomino.liberty_reader import LibertyError, read

ROOT = Path(__file__).resolve().parent.parent
TT = Corner("tt", "tt", 1.2, 25)
VDD = TT.vdd
CASES = ROOT / "tests" / "cases"
PRODUCT = CASES / "constraints" / "ibd_dproduct_1.spice"
SUM = CASES / "constraints" / "ibd_dsum_1.spice"
NETLIST = CASES / "characterise" / "ibd_dcase_1.spice"
SCHEMATICS = ROOT / "schematic"
SLEWS = (0.06, 0.16, 0.4)
LOADS = (0.001, 0.004, 0.012)
ORDER = ["A", "B", "CLK", "Y", "VDD", "VSS"]
KINDS = {kind.name: kind for kind in constraints.KINDS}


def spec_of(name, function="A & B"):
    return cells.CellSpec(name, "domino", {"Y": function}, LOADS, "CLK", 30.0)


def search(kind, bracket, folder, netlist=PRODUCT, name="ibd_dproduct_1", index=1, side=(("B", 1),), function="A & B"):
    spec = spec_of(name, function)
    run = constraints.data_run(spec, ORDER, kind, "A", "Y", side, SLEWS, index, index, bracket, TT, netlist)
    values = runner.execute(run, folder)
    return values["constraint"] * 1e9, values["step"] * 1e9


# PASS RULE
@pytest.mark.parametrize("outcome, level", [("high", constraints.HIGH_LEVEL), ("low", constraints.LOW_LEVEL)])
def test_the_pass_rule_at_its_level(outcome, level, tmp_path):
    # the deck's own rule, run in ngspice at the level and 1 mV either side of it
    probes = [level * VDD, level * VDD + 0.001, level * VDD - 0.001]
    lines = [f".csparam low_level = {{{constraints.LOW_LEVEL}*vdd}}",
             f".csparam high_level = {{{constraints.HIGH_LEVEL}*vdd}}", "VDD vdd 0 {vdd}", "RDD vdd 0 1k",
             ".control"]
    for index, probe in enumerate(probes):
        lines += [f"let probe = {probe:.6f}", f"let decision = {constraints.condition(outcome)}",
                  f'echo "decision_{index} = $&decision"']
    names = tuple(f"decision_{index}" for index in range(len(probes)))
    run = Run("pass_rule", "\n".join(lines + ["quit 0", ".endc"]), (), names, TT)
    values = runner.execute(run, tmp_path)
    assert [values[name] for name in names] == [1, int(outcome == "high"), int(outcome == "low")]


# Y = A CLK / VDD with equal ramps r peaks where the two edges cross, at (1/2 + offset / 2r)^2 VDD for rising
# data before a falling clock and (1/2 - offset / 2r)^2 VDD for falling data before a rising clock.
# The holds mirror this. With u from the clock's 50 % point, a rising clock 1/2 + u/r and falling data
# 1/2 - (u - offset)/r cross at u = offset/2, so the peak is (1/2 + offset / 2r)^2 VDD and reaches 90 % from
# offset = 2r(sqrt(0.9) - 1/2). A falling clock and rising data peak at (1/2 - offset / 2r)^2 VDD, below 10 %
# from offset = 2r(1/2 - sqrt(0.1)).
RAMP = cells.ramp_ns(SLEWS[1])
HOLD_LIMITS = {"hold_fall": 2 * RAMP * (math.sqrt(constraints.HIGH_LEVEL) - 0.5),
               "hold_rise": 2 * RAMP * (0.5 - math.sqrt(constraints.LOW_LEVEL))}


@pytest.mark.parametrize("kind, limit", [
    ("setup_rise", 2 * RAMP * (math.sqrt(constraints.HIGH_LEVEL) - 0.5)),
    ("setup_fall", 2 * RAMP * (0.5 - math.sqrt(constraints.LOW_LEVEL))),
    *HOLD_LIMITS.items(),
])
def test_the_search_ends_within_one_step_of_the_limit(tmp_path, kind, limit):
    """The result passes and one step below it fails, so the limit lies in between."""
    found, step = search(KINDS[kind], constraints.FIRST_BRACKET_NS["data"], tmp_path)
    assert step == pytest.approx(1.0 / 2 ** constraints.STEPS, rel=1e-6)
    assert limit - 0.0005 <= found <= limit + step + 0.0005


@pytest.mark.parametrize("kind, clock_edge", [("hold_fall", "fall"), ("hold_rise", "rise")])
def test_a_hold_on_the_wrong_clock_edge_misses_its_limit(tmp_path, kind, clock_edge):
    """On the other edge the peak is the mirror image, so a larger offset fails and no bracket around the hand
    limit holds: the high end fails."""
    swapped = dataclasses.replace(KINDS[kind], clock_edge=clock_edge)
    limit = HOLD_LIMITS[kind]
    for bracket in (constraints.FIRST_BRACKET_NS["data"], (limit - 0.05, limit + 0.05)):
        with pytest.raises(CharacteriseError, match="not bracketed, the high end fails"):
            search(swapped, bracket, tmp_path / f"{bracket[0]:.3f}")


# A hold with both its edge and its start swapped is the opposite setup, which the symmetric stand-in cannot
# tell apart, so the deck's fields are held to the Liberty timing type that labels the table.
@pytest.mark.parametrize("kind", constraints.KINDS, ids=lambda kind: kind.name)
def test_each_search_runs_on_the_edge_and_from_the_pin_that_its_timing_type_names(kind):
    check, edge = kind.timing_type.split("_")
    assert kind.clock_edge == {"rising": "rise", "falling": "fall"}[edge]
    assert kind.first == {"setup": "data", "hold": "clock"}[check]
    assert kind.table == ("fall_constraint" if kind.clock_edge == "rise" else "rise_constraint")


@pytest.mark.parametrize("bracket, message", [
    ((0.2, 0.5), "not bracketed, the low end passes"),
    ((-0.5, 0.05), "not bracketed, the high end fails"),
])
def test_an_unbracketed_search_fails(tmp_path, bracket, message):
    with pytest.raises(CharacteriseError, match=message):
        search(KINDS["setup_fall"], bracket, tmp_path)


def test_a_run_without_its_result_fails(tmp_path):
    run = constraints.data_run(spec_of("ibd_dproduct_1"), ORDER, KINDS["setup_fall"], "A", "Y", (("B", 1),), SLEWS,
                               1, 1, (-0.5, 0.5), TT, PRODUCT)
    garbled = Run(run.name, run.body.replace('echo "constraint = $&high"', 'echo "constraint = high"'),
                  run.netlists, run.measures, TT)
    with pytest.raises(CharacteriseError, match="constraint reads 'high', not a number|no value for constraint"):
        runner.execute(garbled, tmp_path)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="is missing"):
        constraints.plan(spec_of("ibd_dcase_1"), TT, tmp_path / "ibd_dcase_1.spice", (0.02, 0.06, 0.16, 0.4, 1.0))


def test_a_slew_grid_without_the_constraint_points_fails():
    with pytest.raises(CharacteriseError, match="no entry 4"):
        constraints.constraint_slews((0.02, 0.06, 0.16))


# PLAN AND TABLES
GRID = (0.02, 0.06, 0.16, 0.4, 1.0)


def test_the_middle_point_comes_first_and_brackets_its_neighbours():
    spec = spec_of("ibd_dcase_1")
    first = constraints.plan(spec, TT, NETLIST, GRID)
    assert len(first) == 2 * len(constraints.KINDS) + len(constraints.PULSES)
    assert all(run.name.endswith("d1_c1") or run.name.endswith("/c1") for run in first)
    results = {run.name: {"constraint": 0.1e-9, "step": 1e-12} for run in first}
    second = constraints.plan(spec, TT, NETLIST, GRID, results)
    assert len(second) == 2 * len(constraints.KINDS) * 8 + len(constraints.PULSES) * 2
    corner = next(run for run in second if run.name.endswith("setup_fall/A_CLK/d2_c2"))
    # half of each ramp's change from 0.16 to 1.0 ns of slew, plus the margin, about 0.1 ns
    shift = (cells.ramp_ns(1.0) - cells.ramp_ns(0.16)) + constraints.BRACKET_MARGIN_NS
    assert re.search(rf"let low = {0.1 - shift:.6g}e-9", corner.body)
    assert re.search(rf"let high = {0.1 + shift:.6g}e-9", corner.body)
    pulse = next(run for run in second if run.name.endswith("pulse_low/CLK/c0"))
    assert "let low = 0e-9" in pulse.body


def fake(values_of, function="A & B"):
    spec = spec_of("ibd_dcase_1", function)
    first = constraints.plan(spec, TT, NETLIST, GRID)
    results = {run.name: {"constraint": values_of(run.name) * 1e-9, "step": 1e-12} for run in first}
    for run in constraints.plan(spec, TT, NETLIST, GRID, results):
        results[run.name] = {"constraint": values_of(run.name) * 1e-9, "step": 1e-12}
    return spec, results


@pytest.mark.parametrize("widths, expected", [((0.3, 0.25, 0.2), 0.3), ((0.2, 0.25, 0.3), 0.3), ((0.2, 0.35, 0.3), 0.35)])
def test_the_greatest_pulse_width_over_the_clock_slews_is_kept(widths, expected):
    def values_of(name):
        if "/pulse_" in name:
            return widths[int(name[-1])] + (0.0 if "pulse_high" in name else 1.0)
        return 0.05

    spec, results = fake(values_of)
    _, found = constraints.collect(spec, TT, NETLIST, GRID, results)
    assert found == {"high": pytest.approx(expected), "low": pytest.approx(expected + 1.0)}


def test_each_table_entry_comes_from_its_own_run():
    def values_of(name):
        match = re.search(r"d(\d)_c(\d)$", name)
        pin = 0.5 if "/B_CLK/" in name else 0.0
        return pin + (int(match[1]) * 0.01 + int(match[2]) * 0.001 if match else 0.2)

    spec, results = fake(values_of)
    tables, _ = constraints.collect(spec, TT, NETLIST, GRID, results)
    assert [(table.pin, table.timing_type, table.table) for table in tables] == [
        (pin, kind.timing_type, kind.table) for pin in "AB" for kind in constraints.KINDS]
    assert tables[0].slews == (0.02, 0.16, 1.0)
    assert tables[0].values[2][1] == pytest.approx(0.021)
    assert tables[-1].values[0][2] == pytest.approx(0.502)


def test_a_missing_result_fails():
    spec, results = fake(lambda name: 0.1)
    del results[next(name for name in results if name.endswith("hold_rise/B_CLK/d0_c2"))]
    with pytest.raises(CharacteriseError, match="hold_rise/B_CLK/d0_c2: no result"):
        constraints.collect(spec, TT, NETLIST, GRID, results)


# OR2 SIDE STATES
def side_sources(run):
    """The level of each input that the deck holds, 0 or 1."""
    return {name.upper(): int(value == "{vdd}") for name, value in re.findall(r"^V([AB]) \w+ 0 (0|\{vdd\})$",
                                                                             run.body, re.M)}


def test_or2_constraints_hold_the_other_input_low():
    spec = spec_of("ibd_dcase_1", "A | B")
    first = constraints.plan(spec, TT, NETLIST, GRID)
    results = {run.name: {"constraint": 0.1e-9, "step": 1e-12} for run in first}
    data_runs = [run for run in first + constraints.plan(spec, TT, NETLIST, GRID, results) if "/pulse_" not in run.name]
    assert len(data_runs) == 2 * len(constraints.KINDS) * 9
    for run in data_runs:
        pin = re.search(r"/([AB])_CLK/", run.name)[1]
        other = "B" if pin == "A" else "A"
        assert side_sources(run) == {other: 0}, run.name


def test_or2_pulse_widths_are_taken_in_every_evaluating_state_and_no_other():
    spec = spec_of("ibd_dcase_1", "A | B")
    pulses = [run for run in constraints.plan(spec, TT, NETLIST, GRID) if "/pulse_" in run.name]
    assert sorted((run.name.split("/")[2], tuple(sorted(side_sources(run).items()))) for run in pulses) == sorted(
        (f"pulse_{pulse}", state) for pulse in constraints.PULSES
        for state in ((("A", 0), ("B", 1)), (("A", 1), ("B", 0)), (("A", 1), ("B", 1))))


@pytest.mark.parametrize("slow", ["A0_B1", "A1_B0", "A1_B1"])
def test_the_greatest_or2_pulse_width_over_the_evaluating_states_is_kept(slow):
    def values_of(name):
        if "/pulse_" not in name:
            return 0.05
        state = name.split("/")[4]
        base = 0.4 if state == slow else 0.2 + 0.01 * ["A0_B1", "A1_B0", "A1_B1"].index(state)
        return base + (0.0 if "pulse_high" in name else 1.0)

    spec, results = fake(values_of, "A | B")
    _, found = constraints.collect(spec, TT, NETLIST, GRID, results)
    assert found == {"high": pytest.approx(0.4), "low": pytest.approx(1.4)}


def test_the_or2_search_finds_each_limit_with_the_planned_state(tmp_path):
    """On a stand-in whose Y is the larger of A and B times CLK, the middle point of each data constraint of
    the plan lands on the product's closed-form limit, which holds only while the other input is low."""
    spec = spec_of("ibd_dsum_1", "A | B")
    runs = [run for run in constraints.plan(spec, TT, SUM, GRID) if "/pulse_" not in run.name]
    found = runner.run_all(runs, tmp_path, jobs=3)
    limits = {"setup_rise": 2 * RAMP * (math.sqrt(constraints.HIGH_LEVEL) - 0.5),
              "setup_fall": 2 * RAMP * (0.5 - math.sqrt(constraints.LOW_LEVEL)), **HOLD_LIMITS}
    assert len(runs) == 2 * len(limits)
    for run in runs:
        value, step = (found[run.name][name] * 1e9 for name in ("constraint", "step"))
        limit = limits[run.name.split("/")[2]]
        assert limit - 0.0005 <= value <= limit + step + 0.0005, run.name


def test_an_or2_search_with_the_other_input_high_is_not_bracketed(tmp_path):
    """With B high the stand-in OR's Y follows CLK whatever A does, so every probe of the setup of falling A
    fails and the search stops."""
    with pytest.raises(CharacteriseError, match="not bracketed, the high end fails"):
        search(KINDS["setup_fall"], constraints.FIRST_BRACKET_NS["data"], tmp_path, SUM, "ibd_dsum_1",
               side=(("B", 1),), function="A | B")


# LIBERTY AND VERILOG
def written_library(tmp_path, tables):
    """A tt Liberty of ibd_dand2_1 with the given constraint tables, pulse widths of 0.179 and 0.29 ns."""
    table = cells.Table((0.06, 0.16), (0.001, 0.004, 0.012), [[0.1, 0.2, 0.25], [0.3, 0.4, 0.45]])
    arc = cells.ArcData("A", "Y", "positive_unate", {"cell_rise": table, "rise_transition": table},
                        {}, "combinational_rise")
    data = CellData("ibd_dand2_1", "domino", 16.9, {"Y": "(A & B) & CLK"}, ["A", "B", "CLK"],
                    {(("A", 0),): 1.0}, {pin: (0.001, 0.001) for pin in ("A", "B", "CLK")}, [arc], 0.12,
                    tables, {"high": 0.179, "low": 0.29}, "CLK")
    spec = LibrarySpec((0.06, 0.16), 1.0, {"ibd_dand2_1": spec_of("ibd_dand2_1")})
    path = tmp_path / "ibdomino_tt_1p20V_25C.lib"
    path.write_text(liberty.library(path.stem, TT, spec, [data]))
    return path


def test_constraints_are_written_read_back_and_checked_in_verilog(tmp_path):
    values = {"setup_rising": -0.17, "hold_rising": 0.18, "setup_falling": 0.185, "hold_falling": -0.14}
    tables = [constraints.ConstraintData(pin, kind.timing_type, kind.table, (0.02, 0.16, 1.0),
                                         [[values[kind.timing_type] + 0.1 * (row - 1) + 0.01 * (column - 1)
                                           for column in range(3)] for row in range(3)])
              for pin in "AB" for kind in constraints.KINDS]
    path = written_library(tmp_path, tables)

    cell = read(path).cells["ibd_dand2_1"]
    assert cell.pins["CLK"].attributes["min_pulse_width_high"] == "0.179"
    assert cell.pins["CLK"].attributes["min_pulse_width_low"] == "0.29"
    timing = [(arc.attributes["timing_type"], sorted(arc.tables)) for arc in cell.pins["A"].timing]
    assert timing == [("setup_rising", ["fall_constraint"]), ("hold_rising", ["fall_constraint"]),
                      ("setup_falling", ["rise_constraint"]), ("hold_falling", ["rise_constraint"])]
    setup = cell.pins["B"].timing[0].tables["fall_constraint"]
    assert (setup.index_1, setup.index_2) == ([0.02, 0.16, 1.0], [0.02, 0.16, 1.0])
    assert setup.values[2][0] == pytest.approx(-0.17 + 0.1 - 0.01)

    (written,) = verilog.write(path, tmp_path / "verilog", ["ibd_dand2_1"])
    text = written.read_text()
    for pin in "AB":
        assert f"    $setuphold(posedge CLK, negedge {pin}, -0.170, 0.180);\n" in text
        assert f"    $setuphold(negedge CLK, posedge {pin}, 0.185, -0.140);\n" in text
    assert "    $width(posedge CLK, 0.179);\n    $width(negedge CLK, 0.290);\n" in text


def test_a_setup_and_hold_without_a_window_fails(tmp_path):
    values = {"setup_rising": -0.2, "hold_rising": 0.1, "setup_falling": 0.185, "hold_falling": -0.14}
    tables = [constraints.ConstraintData("A", kind.timing_type, kind.table, (0.02, 0.16, 1.0),
                                         [[values[kind.timing_type]] * 3] * 3) for kind in constraints.KINDS]
    path = written_library(tmp_path, tables)
    with pytest.raises(verilog.VerilogError, match="leave no window"):
        verilog.write(path, tmp_path / "verilog", ["ibd_dand2_1"])


# SECOND SIMULATION
@pytest.mark.parametrize("name, function, other", [("ibd_dand2_1", "A & B", "1.2"), ("ibd_dor2_1", "A | B", "0")])
def test_setup_of_falling_data_agrees_with_a_transient_of_its_own(tmp_path, name, function, other):
    """Setup of A falling to CLK rising at the middle point, on the schematic, in the side state that the
    function gives: in a deck of its own A falls 5 ps earlier than the setup and Y stays low, and 5 ps later
    and Y does not."""
    netlist = SCHEMATICS / f"{name}.spice"
    ((pin, _, side), _) = constraints.data_pins(spec_of(name, function), ["A", "B", "CLK"])
    assert (pin, side) == ("A", (("B", int(other != "0")),))
    found, step = search(KINDS["setup_fall"], constraints.FIRST_BRACKET_NS["data"], tmp_path / "search", netlist,
                         name, side=side, function=function)
    ramp = cells.ramp_ns(SLEWS[1])
    clock_mid = 2.0
    peaks = {}
    for label, setup in (("early", found + 0.005), ("late", found - 0.005)):
        data_mid = clock_mid - setup
        body = "\n".join([
            "VDD vdd 0 1.2", "VSS vss 0 0", f"VB b 0 {other}",
            f"VCLK clk 0 PULSE(0 1.2 {clock_mid - ramp / 2:.6f}n {ramp:.6f}n {ramp:.6f}n 10n 30n)",
            f"VA a 0 PULSE(1.2 0 {data_mid - ramp / 2:.6f}n {ramp:.6f}n {ramp:.6f}n 10n 30n)",
            f"XDUT a b clk y vdd vss {name}", "CLOAD y 0 12f", ".tran 1p 4.5n",
            ".meas tran y_peak MAX v(y) FROM=0 TO=4.5n"])
        run = Run(f"tt/{name}/own_setup_{label}", body, (netlist,), ("y_peak",), TT)
        peaks[label] = runner.execute(run, tmp_path / label)["y_peak"]
    assert peaks["early"] <= constraints.LOW_LEVEL * VDD < peaks["late"]


# SECOND SIMULATION OF THE XOR2
# The committed Liberty entry is the greater of the two rails, so each rail is bisected in its own side state
# and the greater own figure must lie within 5 ps of it, as in the single-rail cases above.
LIBERTY = ROOT / "lib" / "ibdomino_tt_1p20V_25C.lib"
EXTRACTED = ROOT / "build" / "extracted"
XOR_FUNCTIONS = {"Y": "(A & B_N) | (A_N & B)", "Y_N": "(A & B) | (A_N & B_N)"}
XOR_LEGAL = "!(A & A_N) & !(B & B_N)"
XOR_SIDES = {"Y": (("A_N", 0), ("B", 0), ("B_N", 1)), "Y_N": (("A_N", 0), ("B", 1), ("B_N", 0))}
AGREEMENT_NS = 0.005
OWN_BRACKET_NS = (-0.5, 0.5)
OWN_STEPS = 11                       # 0.5 ps from a 1 ns bracket
CLOCK_MID_NS = 2.0
OWN_STOP_NS = 4.5
OWN_LOAD_FF = 12


def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; the unit tests run after make library")
    return path


def liberty_entry(path, cell, pin, timing_type, table, slew):
    """A constraint table's entry where the data and the clock slew are both the given one."""
    library = read(path)
    if cell not in library.cells or pin not in library.cells[cell].pins:
        raise CharacteriseError(f"{path}: no pin {pin} of {cell}")
    arcs = [arc for arc in library.cells[cell].pins[pin].timing
            if arc.timing_type == timing_type and arc.related_pins == ["CLK"]]
    if len(arcs) != 1 or table not in arcs[0].tables:
        raise CharacteriseError(f"{path}: {cell} pin {pin} has {len(arcs)} {timing_type} arcs to CLK, "
                                f"and one with a {table} is needed")
    found = arcs[0].tables[table]

    def index(values):
        hits = [number for number, value in enumerate(values) if abs(value - slew) < 1e-9]
        if not hits:
            raise CharacteriseError(f"{path}: {cell} pin {pin} {timing_type} has no slew {slew} in {values}")
        return hits[0]

    return found.values[index(found.index_1)][index(found.index_2)]


def legal_levels(levels):
    """Both rails of a pair high is never data, so such a deck is refused."""
    for name, level in levels.items():
        if level and levels.get(f"{name}_N"):
            raise CharacteriseError(f"{name} and {name}_N are both high")


def own_setup_deck(cell, order, pin, output, side, setup, outputs=tuple(XOR_FUNCTIONS)):
    """pin falls setup ns before CLK rises, both on the ramp of the middle slew, with every output loaded."""
    if output not in outputs or not set(outputs) <= set(order):
        raise CharacteriseError(f"{cell}: the ports {order} do not hold the outputs {list(outputs)}")
    inputs = [name for name in order if name not in outputs and name not in ("CLK", "VDD", "VSS", pin)]
    held = dict(side)
    if sorted(held) != sorted(inputs):
        raise CharacteriseError(f"{cell}: the side state holds {sorted(held)}, and the cell's other inputs are "
                                f"{sorted(inputs)}")
    legal_levels({**held, pin: 1})
    ramp = cells.ramp_ns(SLEWS[1])
    data_mid = CLOCK_MID_NS - setup
    lines = [f"VDD vdd 0 {VDD}", "VSS vss 0 0"]
    lines += [f"V{name} {name.lower()} 0 {VDD if level else 0}" for name, level in side]
    lines += [f"VCLK clk 0 PULSE(0 {VDD} {CLOCK_MID_NS - ramp / 2:.6f}n {ramp:.6f}n {ramp:.6f}n 10n 30n)",
              f"VIN {pin.lower()} 0 PULSE({VDD} 0 {data_mid - ramp / 2:.6f}n {ramp:.6f}n {ramp:.6f}n 10n 30n)",
              f"XDUT {' '.join(order).lower()} {cell}"]
    lines += [f"C{name} {name.lower()} 0 {OWN_LOAD_FF}f" for name in outputs]
    return lines + [f".tran 1p {OWN_STOP_NS}n", f".meas tran peak MAX v({output.lower()}) FROM=0 TO={OWN_STOP_NS}n"]


def own_setups(cell, netlist, pin, sides, folder, bracket=OWN_BRACKET_NS, steps=OWN_STEPS):
    """By rail, the least setup in ns at which the rail stays below 10 % of VDD, and the bisection's step.
    Every probe is an ngspice run of its own, and the rails run side by side."""
    order = cells.ports(netlist, cell)

    def stays_low(offsets, label):
        runs = {rail: Run(f"tt/{cell}/own_setup_fall/{pin}_CLK/{rail}/{label}",
                          "\n".join(own_setup_deck(cell, order, pin, rail, sides[rail], offset)), (netlist,),
                          ("peak",), TT)
                for rail, offset in offsets.items()}
        done = runner.run_all(list(runs.values()), folder, jobs=len(runs))
        return {rail: done[run.name]["peak"] <= constraints.LOW_LEVEL * VDD for rail, run in runs.items()}

    low = dict.fromkeys(sides, bracket[0])
    high = dict.fromkeys(sides, bracket[1])
    for rail, passed in stays_low(high, "high").items():
        if not passed:
            raise CharacteriseError(f"{cell} {rail}: not bracketed, the high end fails")
    for rail, passed in stays_low(low, "low").items():
        if passed:
            raise CharacteriseError(f"{cell} {rail}: not bracketed, the low end passes")
    for step in range(steps):
        trial = {rail: (low[rail] + high[rail]) / 2 for rail in sides}
        for rail, passed in stays_low(trial, f"step{step}").items():
            (high if passed else low)[rail] = trial[rail]
    return {rail: (high[rail], high[rail] - low[rail]) for rail in sides}


def strictest(setups):
    """The rail with the greatest setup; the rail named first keeps a tie."""
    return max(setups, key=lambda rail: setups[rail])


def agrees(own, liberty):
    return abs(own - liberty) <= AGREEMENT_NS


def test_the_xor2_setup_of_falling_a_agrees_with_bisections_of_its_own(tmp_path):
    """Setup of A falling to CLK rising at the middle point, tt, 12 fF on each rail, on the extracted cell."""
    netlist = extracted("ibd_dxor2_1")
    spec = cells.CellSpec("ibd_dxor2_1", "domino", XOR_FUNCTIONS, LOADS, "CLK", 30.0, (), XOR_LEGAL)
    planned = {output: side for pin, output, side in constraints.data_pins(spec, ["A", "A_N", "B", "B_N", "CLK"])
               if pin == "A"}
    assert planned == XOR_SIDES
    liberty = liberty_entry(LIBERTY, "ibd_dxor2_1", "A", "setup_rising", "fall_constraint", SLEWS[1])

    found = own_setups("ibd_dxor2_1", netlist, "A", XOR_SIDES, tmp_path)
    rail = strictest({name: value for name, (value, _) in found.items()})
    own, step = found[rail]
    print(f"ibd_dxor2_1 setup_rising A at {SLEWS[1]} ns / {SLEWS[1]} ns, tt: Liberty {liberty:.5f} ns, own "
          f"{own:.5f} ns (step {step * 1e3:.2f} ps) through {rail} in {dict(XOR_SIDES[rail])}, "
          f"difference {(own - liberty) * 1e3:+.2f} ps; "
          + ", ".join(f"{name} {value:.5f}" for name, (value, _) in found.items()))
    assert agrees(own, liberty), f"own setup {own:.4f} ns through {rail}, Liberty {liberty:.4f} ns"


@pytest.mark.parametrize("setups, expected", [({"Y": -0.19, "Y_N": -0.2}, "Y"), ({"Y": -0.2, "Y_N": -0.19}, "Y_N"),
                                              ({"Y": -0.2, "Y_N": -0.2}, "Y")])
def test_the_strictest_rail_has_the_greatest_setup(setups, expected):
    assert strictest(setups) == expected


@pytest.mark.parametrize("offset, expected", [(0.0049, True), (-0.0049, True), (0.0051, False), (-0.0051, False)])
def test_an_own_setup_agrees_within_5_ps_of_the_liberty_and_no_further(offset, expected):
    assert agrees(-0.2 + offset, -0.2) is expected


def test_the_own_bisection_finds_the_product_limit_on_each_rail(tmp_path):
    """On the stand-in whose rails are rail products times CLK, each rail in its own side state lands on the
    closed form of the single-rail product above."""
    limit = 2 * RAMP * (0.5 - math.sqrt(constraints.LOW_LEVEL))
    found = own_setups("ibd_dxproduct_1", CASES / "constraints" / "ibd_dxproduct_1.spice", "A", XOR_SIDES,
                       tmp_path, steps=9)
    for rail, (value, step) in found.items():
        assert limit - 0.0005 <= value <= limit + step + 0.0005, rail


@pytest.mark.parametrize("bracket, message", [
    ((0.2, 0.5), "Y: not bracketed, the low end passes"),
    ((-0.5, 0.05), "Y: not bracketed, the high end fails"),
])
def test_an_unbracketed_own_bisection_fails(tmp_path, bracket, message):
    with pytest.raises(CharacteriseError, match=message):
        own_setups("ibd_dxproduct_1", CASES / "constraints" / "ibd_dxproduct_1.spice", "A", XOR_SIDES, tmp_path,
                   bracket, steps=0)


def test_an_own_deck_in_the_other_rail_side_state_is_not_bracketed(tmp_path):
    """With B high in place of B_N, A evaluates Y_N and Y stays low at both ends."""
    swapped = {"Y": XOR_SIDES["Y_N"]}
    with pytest.raises(CharacteriseError, match="Y: not bracketed, the low end passes"):
        own_setups("ibd_dxproduct_1", CASES / "constraints" / "ibd_dxproduct_1.spice", "A", swapped, tmp_path,
                   steps=0)


@pytest.mark.parametrize("side, message", [
    ((("A_N", 1), ("B", 0), ("B_N", 1)), "A and A_N are both high"),
    ((("A_N", 0), ("B", 1), ("B_N", 1)), "B and B_N are both high"),
    ((("A_N", 0), ("B", 0)), r"holds \['A_N', 'B'\]"),
    ((("A_N", 0), ("B", 0), ("B_N", 1), ("C", 0)), r"holds \['A_N', 'B', 'B_N', 'C'\]"),
])
def test_an_own_deck_in_an_illegal_or_incomplete_state_is_refused(side, message):
    order = ["A", "A_N", "B", "B_N", "CLK", "Y", "Y_N", "VDD", "VSS"]
    with pytest.raises(CharacteriseError, match=message):
        own_setup_deck("ibd_dxor2_1", order, "A", "Y", side, 0.1)


def test_an_own_deck_on_a_cell_without_both_rails_is_refused():
    with pytest.raises(CharacteriseError, match="do not hold the outputs"):
        own_setup_deck("ibd_dor2_1", ["A", "B", "CLK", "Y", "VDD", "VSS"], "A", "Y", (("B", 0),), 0.1)


def test_an_own_probe_without_its_peak_fails(tmp_path):
    netlist = CASES / "constraints" / "ibd_dxproduct_1.spice"
    order = cells.ports(netlist, "ibd_dxproduct_1")
    body = "\n".join(own_setup_deck("ibd_dxproduct_1", order, "A", "Y", XOR_SIDES["Y"], 0.1))
    garbled = Run("garbled", body.replace(".meas tran peak", ".meas tran top"), (netlist,), ("peak",), TT)
    with pytest.raises(CharacteriseError, match="no value for peak"):
        runner.execute(garbled, tmp_path)


@pytest.mark.parametrize("cell, pin, timing_type, table, slew, message", [
    ("ibd_dxor2_9", "A", "setup_rising", "fall_constraint", 0.16, "no pin A of ibd_dxor2_9"),
    ("ibd_dxor2_1", "C", "setup_rising", "fall_constraint", 0.16, "no pin C of ibd_dxor2_1"),
    ("ibd_dxor2_1", "A", "setup_rising", "rise_constraint", 0.16, "one with a rise_constraint is needed"),
    ("ibd_dxor2_1", "A", "recovery_rising", "fall_constraint", 0.16, "has 0 recovery_rising arcs"),
    ("ibd_dxor2_1", "A", "setup_rising", "fall_constraint", 0.17, "has no slew 0.17"),
])
def test_a_missing_liberty_entry_fails(cell, pin, timing_type, table, slew, message):
    with pytest.raises(CharacteriseError, match=message):
        liberty_entry(LIBERTY, cell, pin, timing_type, table, slew)


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises((LibertyError, OSError)):
        liberty_entry(tmp_path / "ibdomino_tt_1p20V_25C.lib", "ibd_dxor2_1", "A", "setup_rising", "fall_constraint",
                      0.16)


def test_a_garbled_liberty_fails():
    with pytest.raises(LibertyError):
        liberty_entry(CASES / "liberty_garbled" / "bad_number.lib", "ibd_dxor2_1", "A", "setup_rising",
                      "fall_constraint", 0.16)
