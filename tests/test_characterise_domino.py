import re
from pathlib import Path

import pytest

from ibdomino import verilog
from ibdomino.characterise import cells, domino, liberty, runner
from ibdomino.characterise.runner import CharacteriseError, Corner, Run
from ibdomino.liberty_reader import read

ROOT = Path(__file__).resolve().parent.parent
TT = Corner("tt", "tt", 1.2, 25)
VDD = TT.vdd
CASES = ROOT / "tests" / "cases" / "characterise"
NETLIST = CASES / "ibd_dcase_1.spice"
SCHEMATICS = ROOT / "schematic"
SLEWS = (0.05, 0.5, 1.0)
LOADS = (0.01, 0.1, 0.3)
LEAK_PW = 100.0
DAND = cells.CellSpec("ibd_dcase_1", "domino", {"Y": "A & B"}, LOADS, "CLK")
DOR = cells.CellSpec("ibd_dcase_1", "domino", {"Y": "A | B"}, LOADS, "CLK")


def spec_of(function, name="ibd_dcase_1"):
    return cells.CellSpec(name, "domino", {"Y": function}, LOADS, "CLK")


def fake_results(spec, netlist=NETLIST, delay_of=lambda run, tag: 1e-11):
    """Results of every run of a domino cell that precharges, evaluates and settles, with delays in s
    from delay_of(run name, edge tag)."""
    results = {}
    for run in domino.plan(spec, TT, netlist, SLEWS):
        if "/leakage/" in run.name:
            values = {name: 0.0 for name in run.measures}
            values["idd"] = -LEAK_PW * 1e-12 / VDD
            state = dict((part[:-1], int(part[-1])) for part in run.name.split("/")[-1].split("_"))
            values["level_y"] = VDD if state["CLK"] and domino.Function(spec.outputs["Y"])(state) else 0.0
        else:
            values = {"held": 0.0, "delay_a": delay_of(run.name, "a"), "slew_a": 2e-11, "qdd_a": -1e-14,
                      "qin_a": -2e-15, "end_a": VDD, "qin_b": 2.4e-15, "end_b": 0.0}
            if "delay_b" in run.measures:
                values.update({"delay_b": delay_of(run.name, "b"), "slew_b": 3e-11, "qdd_b": -5e-15})
        results[run.name] = values
    return results


def collect(spec=DAND, results=None, netlist=NETLIST):
    return domino.collect(spec, TT, netlist, SLEWS, fake_results(spec, netlist) if results is None else results, 1.0)


def arc_of(data, pin):
    return next(arc for arc in data.arcs if arc.pin == pin)


# TABLE ENTRIES
DOMINO_ENTRY = ('[[cell]]\nname = "ibd_dand2_1"\nkind = "domino"\nclock = "CLK"\noutputs = {Y = "A & B"}\n'
                'load_pf = [0.001, 0.004, 0.012, 0.04, 0.12]\nmax_capacitance_pf = 0.12\nsettle_ns_per_pf = 30.0\n')
HEAD = "slew_ns = [0.02, 0.06, 0.16, 0.4, 1.0]\nmax_transition_ns = 1.0\n"


def test_a_domino_entry_loads(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(HEAD + DOMINO_ENTRY)
    spec = cells.load_table(path).cells["ibd_dand2_1"]
    assert (spec.kind, spec.clock, spec.outputs, spec.settle_ns_per_pf) == ("domino", "CLK", {"Y": "A & B"}, 30.0)


@pytest.mark.parametrize("name, function", [("ibd_dand2_1", "A & B"), ("ibd_dor2_1", "A | B")])
def test_the_library_table_holds_the_domino_cell(name, function):
    spec = cells.load_table().cells[name]
    assert (spec.kind, spec.clock, spec.outputs) == ("domino", "CLK", {"Y": function})


@pytest.mark.parametrize("old, new, message", [
    ('clock = "CLK"\n', "", "needs the name of its clock pin"),
    ('clock = "CLK"\n', 'clock = ""\n', "needs the name of its clock pin"),
    ('clock = "CLK"\n', "clock = 1\n", "needs the name of its clock pin"),
    ('outputs = {Y = "A & B"}\n', "", "needs outputs"),
    ('"A & B"', '"A & B & CLK"', "names the clock CLK"),
    ('"A & B"', '"A & (B"', "unbalanced"),
    ('kind = "domino"\n', 'kind = "dynamic"\n', "is none of"),
    ('kind = "domino"\n', "", "only a domino cell or a flop has a clock"),
    ("max_capacitance_pf = 0.12\n", "", "missing max_capacitance_pf"),
    ("settle_ns_per_pf = 30.0\n", "settle_ns_per_pf = 0\n", "positive number"),
    ("settle_ns_per_pf = 30.0\n", 'settle_ns_per_pf = "long"\n', "positive number"),
    ("settle_ns_per_pf = 30.0\n", "settle_ns_per_pf = 30.0\nfoot = true\n", "unknown key"),
    ('outputs = {Y = "A & B"}\n', 'outputs = {Y = "A & B"\n', "cannot read"),
], ids=["no_clock", "empty_clock", "number_clock", "no_outputs", "clock_in_function", "garbled_function",
        "unknown_kind", "clock_on_static_cell", "no_max_capacitance", "zero_settle", "text_settle", "unknown_key",
        "garbled_toml"])
def test_a_missing_or_garbled_domino_entry_fails(tmp_path, old, new, message):
    assert DOMINO_ENTRY.count(old) == 1
    path = tmp_path / "cells.toml"
    path.write_text(HEAD + DOMINO_ENTRY.replace(old, new))
    with pytest.raises(CharacteriseError, match=message):
        cells.load_table(path)


# ARCS
def test_and2_arcs():
    found = domino.domino_arcs(DAND, ["A", "B", "CLK"])
    assert [(arc.pin, arc.output, arc.sense, arc.side_states) for arc in found] == [
        ("CLK", "Y", "positive_unate", ((("A", 1), ("B", 1)),)),
        ("A", "Y", "positive_unate", ((("B", 1),),)),
        ("B", "Y", "positive_unate", ((("A", 1),),))]


def test_or2_clock_arc_has_every_evaluating_state():
    clock, data_a, data_b = domino.domino_arcs(DOR, ["A", "B", "CLK"])
    assert clock.side_states == ((("A", 0), ("B", 1)), (("A", 1), ("B", 0)), (("A", 1), ("B", 1)))
    assert data_a.side_states == ((("B", 0),),) and data_b.side_states == ((("A", 0),),)


@pytest.mark.parametrize("function, message", [
    ("A & !B", "negative_unate"), ("A ^ B", "not unate"), ("A & C", "names C"), ("A & !A", "never evaluates"),
])
def test_a_function_that_no_domino_stage_evaluates_is_refused(function, message):
    with pytest.raises(CharacteriseError, match=message):
        domino.domino_arcs(spec_of(function), ["A", "B", "CLK"])


# RUNS
def test_plan_has_every_state_and_grid_point_once():
    runs = domino.plan(DAND, TT, NETLIST, SLEWS)
    names = [run.name for run in runs]
    assert len(set(names)) == len(names) == 8 + 3 * len(SLEWS) * len(LOADS)
    assert sum("/leakage/" in name for name in names) == 8
    for pin in ("CLK", "A", "B"):
        assert sum(f"/{pin}_Y/" in name for name in names) == len(SLEWS) * len(LOADS)


def test_every_run_starts_precharged():
    """No run takes its operating point with the clock high: the clock is low at time 0 in every deck."""
    for run in domino.plan(DOR, TT, NETLIST, SLEWS):
        clock = re.search(r"^V\w+ clk 0 (.*)$", run.body, re.M)[1]
        assert clock == "0" or clock.startswith("PWL(0 0 "), (run.name, clock)
        assert ".tran " in run.body and ".dc " not in run.body and ".op" not in run.body, run.name
        if "/leakage/" not in run.name:
            assert "held" in run.measures, run.name


def test_a_data_pin_rises_only_while_the_clock_is_high():
    run = domino.data_run(DAND, ["A", "B", "CLK", "Y", "VDD", "VSS"], domino.domino_arcs(DAND, ["A", "B", "CLK"])[1],
                          (("B", 1),), 2, 1, TT, NETLIST, SLEWS)
    clock = [float(time) for time in re.findall(r"([\d.]+)n", re.search(r"^VCLK clk 0 PWL\((.*)\)$", run.body, re.M)[1])]
    pin = [float(time) for time in re.findall(r"([\d.]+)n", re.search(r"^VIN a 0 PWL\((.*)\)$", run.body, re.M)[1])]
    # each source: starts to rise, is high, starts to fall, is low
    assert clock[1] + domino.CLOCK_SETTLE_NS <= pin[0] + 1e-9
    assert pin[1] <= clock[2]
    assert clock[3] + domino.CLOCK_SETTLE_NS <= pin[2] + 1e-9
    assert re.search(r"^VB b 0 \{vdd\}$", run.body, re.M)


def test_a_netlist_without_the_clock_fails(tmp_path):
    netlist = tmp_path / "ibd_dcase_1.spice"
    netlist.write_text(".subckt ibd_dcase_1 A B CK Y VDD VSS\n.ends\n")
    with pytest.raises(CharacteriseError, match="no port CLK"):
        domino.plan(DAND, TT, netlist, SLEWS)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="cell ibd_dcase_1: netlist .* is missing"):
        domino.plan(DAND, TT, tmp_path / "ibd_dcase_1.spice", SLEWS)


# COLLECTED TABLES
def test_liberty_function_and_arc_kinds():
    data = collect(DOR)
    assert data.outputs == {"Y": "(A | B) & CLK"}
    assert [(arc.pin, arc.kind) for arc in data.arcs] == [
        ("CLK", "combinational"), ("A", "combinational_rise"), ("B", "combinational_rise")]
    assert sorted(arc_of(data, "CLK").tables) == sorted(
        ["cell_rise", "rise_transition", "rise_power", "cell_fall", "fall_transition", "fall_power"])
    assert sorted(arc_of(data, "A").tables) == ["cell_rise", "rise_power", "rise_transition"]


def test_clock_edges_go_to_their_tables():
    """The rising clock evaluates (cell_rise) and the falling clock precharges (cell_fall)."""
    results = fake_results(DAND, delay_of=lambda name, tag: 3e-11 if tag == "a" else 7e-11)
    arc = arc_of(collect(DAND, results), "CLK")
    assert arc.tables["cell_rise"].values == [[0.03] * 3] * 3
    assert arc.tables["cell_fall"].values == [[0.07] * 3] * 3
    assert arc.tables["rise_transition"].at(0, 0) == pytest.approx(0.02)
    assert arc.tables["fall_transition"].at(0, 0) == pytest.approx(0.03)


STATES = ["A0_B1", "A1_B0", "A1_B1"]


@pytest.mark.parametrize("slow_rise, slow_fall", [(STATES[0], STATES[2]), (STATES[2], STATES[0]), (STATES[1], STATES[1])])
def test_the_slowest_evaluating_state_fills_each_clock_table(slow_rise, slow_fall):
    def delay_of(name, tag):
        slow = slow_rise if tag == "a" else slow_fall
        state = name.split("/")[3]
        if state not in STATES:
            return 1e-11
        return 5e-11 if state == slow else 1e-11 + 1e-12 * STATES.index(state)

    arc = arc_of(collect(DOR, fake_results(DOR, delay_of=delay_of)), "CLK")
    assert arc.tables["cell_rise"].values == [[0.05] * 3] * 3
    assert arc.tables["cell_fall"].values == [[0.05] * 3] * 3
    picked = {edge: {cells._state_tag(state) for key, state in arc.states.items() if key[0] == edge}
              for edge in ("rise", "fall")}
    assert picked == {"rise": {slow_rise}, "fall": {slow_fall}}


def test_data_arc_energy_capacitance_and_leakage_follow_the_hand_calculation():
    data = collect(DAND)
    arc = arc_of(data, "A")
    # 10 fC from 1.2 V is 12 fJ, less leakage over the window and the C V2 of the rising output
    window = cells.window_ns(SLEWS[0], LOADS[1]) * 1e-9
    expected = 12e-15 - LEAK_PW * 1e-12 * window - LOADS[1] * 1e-12 * VDD ** 2
    assert arc.tables["rise_power"].at(0, 1) == pytest.approx(expected * 1e12)
    # 2 fC into A on its rise is 1.667 fF, 2.4 fC out of it on its fall 2 fF
    assert data.capacitance["A"] == pytest.approx((2e-3 / VDD, 2.4e-3 / VDD))
    assert data.capacitance["CLK"] == pytest.approx((2e-3 / VDD, 2.4e-3 / VDD))
    clock = arc_of(data, "CLK")
    assert clock.tables["fall_power"].at(0, 1) == pytest.approx((6e-15 - LEAK_PW * 1e-12 * window) * 1e12)
    assert data.leakage[(("A", 1), ("B", 0), ("CLK", 1))] == pytest.approx(LEAK_PW)


def test_input_gate_current_counts_as_leakage():
    results = fake_results(DAND)
    name = next(name for name in results if name.endswith("/leakage/A1_B1_CLK1"))
    results[name]["iclk"] = -20e-12 / VDD
    assert collect(DAND, results).leakage[(("A", 1), ("B", 1), ("CLK", 1))] == pytest.approx(LEAK_PW + 20)


LIMIT = cells.SETTLED * VDD


@pytest.mark.parametrize("pin, measure, value, message", [
    ("CLK", "held", LIMIT - 0.001, None), ("CLK", "held", LIMIT + 0.001, "was not precharged"),
    ("A", "held", LIMIT - 0.001, None), ("A", "held", LIMIT + 0.001, "was not precharged"),
    ("A", "end_a", VDD - LIMIT + 0.001, None), ("A", "end_a", VDD - LIMIT - 0.001, "not settled"),
    ("A", "end_b", LIMIT - 0.001, None), ("A", "end_b", LIMIT + 0.001, "did not precharge again"),
    ("CLK", "end_a", VDD - LIMIT - 0.001, "not settled"), ("CLK", "end_b", LIMIT + 0.001, "not settled"),
    ("A", "delay_a", -1e-12, "not a positive time"),
])
def test_a_run_must_precharge_and_settle(pin, measure, value, message):
    results = fake_results(DAND)
    name = next(name for name in results if f"/{pin}_Y/" in name)
    results[name][measure] = value
    if message is None:
        collect(DAND, results)
    else:
        with pytest.raises(CharacteriseError, match=f"run {re.escape(name)}: .*{message}"):
            collect(DAND, results)


@pytest.mark.parametrize("state, level, message", [
    ("A0_B1_CLK1", LIMIT - 0.001, None), ("A0_B1_CLK1", LIMIT + 0.001, "not at the 0 V"),
    ("A1_B1_CLK1", VDD - LIMIT + 0.001, None), ("A1_B1_CLK1", VDD - LIMIT - 0.001, "not at the 1.2 V"),
    ("A1_B1_CLK0", LIMIT + 0.001, "not at the 0 V"),
])
def test_leakage_is_taken_in_the_state_the_cell_holds(state, level, message):
    results = fake_results(DAND)
    name = next(name for name in results if name.endswith(f"/leakage/{state}"))
    results[name]["level_y"] = level
    if message is None:
        collect(DAND, results)
    else:
        with pytest.raises(CharacteriseError, match=f"run {re.escape(name)}: output Y .*{message}"):
            collect(DAND, results)


def test_a_run_without_a_result_fails():
    results = fake_results(DAND)
    del results[next(name for name in results if "/B_Y/" in name)]
    with pytest.raises(CharacteriseError, match="no result"):
        collect(DAND, results)


def test_a_grid_without_the_capacitance_point_fails():
    small = cells.CellSpec("ibd_dcase_1", "domino", {"Y": "A & B"}, LOADS[:2], "CLK")
    with pytest.raises(CharacteriseError, match="no entry"):
        domino.collect(small, TT, NETLIST, SLEWS, {}, 1.0)


# LIBERTY AND VERILOG
@pytest.mark.parametrize("name, function", [("ibd_dand2_1", "A & B"), ("ibd_dor2_1", "A | B")])
def test_rise_only_arc_is_written_and_read_back(tmp_path, name, function):
    spec = spec_of(function, name)
    schematic = SCHEMATICS / f"{name}.spice"
    results = fake_results(spec, schematic, delay_of=lambda run_name, tag: (
        (11 if "/A_Y/" in run_name else 22 if "/B_Y/" in run_name else 33 if tag == "a" else 44)
        + 0.1 * int(run_name[-4]) + 0.01 * int(run_name[-1])) * 1e-11)
    data = domino.collect(spec, TT, schematic, SLEWS, results, 16.9)
    library_spec = cells.LibrarySpec(SLEWS, 1.0, {spec.name: spec})
    path = tmp_path / "ibdomino_tt_1p20V_25C.lib"
    path.write_text(liberty.library(path.stem, TT, library_spec, [data]))

    cell = read(path).cells[name]
    assert cell.pins["Y"].attributes["function"] == f"({function}) & CLK"
    timing = {arc.related_pins[0]: arc for arc in cell.pins["Y"].timing}
    assert timing["CLK"].timing_type == "combinational"
    assert sorted(timing["CLK"].tables) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    for pin in ("A", "B"):
        assert timing[pin].timing_type == "combinational_rise"
        assert timing[pin].attributes["timing_sense"] == "positive_unate"
        assert sorted(timing[pin].tables) == ["cell_rise", "rise_transition"]
        for row, expected in zip(timing[pin].tables["cell_rise"].values, arc_of(data, pin).tables["cell_rise"].values):
            assert row == pytest.approx(expected)
    power = {arc.related_pins[0]: sorted(arc.tables) for arc in cell.pins["Y"].internal_power}
    assert power == {"CLK": ["fall_power", "rise_power"], "A": ["rise_power"], "B": ["rise_power"]}

    (written,) = verilog.write(path, tmp_path / "verilog", [name])
    text = written.read_text()
    assert "    (CLK => Y) = (0.331, 0.441);\n" in text
    assert "    (posedge A => (Y +: A)) = 0.111;\n" in text
    assert "    (posedge B => (Y +: B)) = 0.221;\n" in text


# SECOND SIMULATION
def edge_times(body, measures, netlist, folder, name):
    """Crossing times of a deck of its own, in ns."""
    return {key: value * 1e9 for key, value in
            runner.execute(Run(name, body, (netlist,), measures, TT), folder).items()}


@pytest.mark.parametrize("name, function, level_b", [("ibd_dand2_1", "A & B", 1), ("ibd_dor2_1", "A | B", 0)])
def test_clock_and_data_delays_agree_with_a_transient_of_their_own(tmp_path, name, function, level_b):
    """At the slowest slew and the second load of the library's grid, where evaluation and precharge differ
    by about a tenth, a pulse-driven deck with crossing times of its own gives the same delays. A is high
    and B at the level that lets A alone decide Y."""
    slews, loads, slew_index, load_index = (0.06, 1.0), (0.001, 0.004, 0.012), 1, 1
    spec = cells.CellSpec(name, "domino", {"Y": function}, loads, "CLK")
    schematic = SCHEMATICS / f"{name}.spice"
    order = ["A", "B", "CLK", "Y", "VDD", "VSS"]
    clock_arc, data_arc, _ = domino.domino_arcs(spec, ["A", "B", "CLK"])
    assert (("A", 1), ("B", level_b)) in clock_arc.side_states and data_arc.side_states == ((("B", level_b),),)
    leakage = {tuple(sorted({"A": a, "B": b, "CLK": c}.items())): 0.0 for a in (0, 1) for b in (0, 1) for c in (0, 1)}
    window = cells.window_ns(1.0, 0.004)

    run = domino.clock_run(spec, order, clock_arc, (("A", 1), ("B", level_b)), slew_index, load_index, TT, schematic,
                           slews)
    edges = cells._edges(run, runner.execute(run, tmp_path / "clock"), clock_arc, VDD, 0.004, window, leakage,
                         {"A": 1, "B": level_b})
    run = domino.data_run(spec, order, data_arc, (("B", level_b),), slew_index, load_index, TT, schematic, slews)
    evaluation = domino._evaluation(run, runner.execute(run, tmp_path / "data"), data_arc, "CLK", VDD, 0.004, window,
                                    leakage, {"B": level_b})

    # a full swing of 1/0.6 ns for the 20 to 80 % slew of 1 ns; CLK high from 1 to 5 ns, A rising at 7 ns
    ramp = 1.0 / 0.6
    other = f"VB b 0 {1.2 * level_b:g}"
    own = edge_times("\n".join([
        "VDD vdd 0 1.2", "VSS vss 0 0", "VA a 0 1.2", other,
        f"VCLK clk 0 PULSE(0 1.2 1n {ramp}n {ramp}n 4n 20n)", f"XDUT a b clk y vdd vss {name}",
        "CLOAD y 0 4f", ".tran 1p 10n",
        ".meas tran clock_up WHEN v(clk)=0.6 RISE=1", ".meas tran y_up WHEN v(y)=0.6 RISE=1",
        ".meas tran clock_down WHEN v(clk)=0.6 FALL=1", ".meas tran y_down WHEN v(y)=0.6 FALL=1"]),
        ("clock_up", "y_up", "clock_down", "y_down"), schematic, tmp_path / "own_clock", f"tt/{name}/own_clock")
    evaluate, precharge = own["y_up"] - own["clock_up"], own["y_down"] - own["clock_down"]
    assert abs(evaluate / precharge - 1) > 0.05
    assert edges["rise"]["delay"] == pytest.approx(evaluate, rel=0.01)
    assert edges["fall"]["delay"] == pytest.approx(precharge, rel=0.01)

    own = edge_times("\n".join([
        "VDD vdd 0 1.2", "VSS vss 0 0", other, f"VA a 0 PULSE(0 1.2 2n {ramp}n {ramp}n 2n 20n)",
        "VCLK clk 0 PULSE(0 1.2 0.5n 0.1n 0.1n 6n 20n)", f"XDUT a b clk y vdd vss {name}",
        "CLOAD y 0 4f", ".tran 1p 8n",
        ".meas tran a_up WHEN v(a)=0.6 RISE=1", ".meas tran y_up WHEN v(y)=0.6 RISE=1"]),
        ("a_up", "y_up"), schematic, tmp_path / "own_data", f"tt/{name}/own_data")
    assert evaluation["rise"]["delay"] == pytest.approx(own["y_up"] - own["a_up"], rel=0.01)
