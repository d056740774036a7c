from pathlib import Path

import pytest

from ibdomino.characterise import cells, liberty, logic, runner
from ibdomino.characterise.runner import CharacteriseError, Corner, Run

ROOT = Path(__file__).resolve().parent.parent
TT = Corner("tt", "tt", 1.2, 25)
CASES = ROOT / "tests" / "cases" / "characterise"


def run_of(measures=("delay",)):
    return Run("tt/cell/case", "", (), tuple(measures), TT)


# MEASURE READING
def test_measures_are_read():
    text = "delay               =  4.186138e-11 targ=  1.5e-10 trig=  1.1e-10\nq = -1.5e-15 from= 0 to= 1e-9\n"
    assert runner.read_measures(run_of(("delay", "q")), text) == {"delay": 4.186138e-11, "q": -1.5e-15}


def test_a_failed_measure_names_the_run():
    text = ("Error: measure  delay  trig(TRIG) : out of interval\n"
            " .meas tran delay trig v(a) val=0.5 rise=3 targ v(b) val=0.5 rise=3 failed!\n")
    with pytest.raises(CharacteriseError, match="run tt/cell/case: measure delay"):
        runner.read_measures(run_of(), text)


@pytest.mark.parametrize("text", ["delay = nan\n", "delay = 4.1e-1x1\n", "delay = --\n"])
def test_a_garbled_value_fails(text):
    with pytest.raises(CharacteriseError, match="tt/cell/case"):
        runner.read_measures(run_of(), text)


def test_a_measure_missing_from_the_output_fails():
    with pytest.raises(CharacteriseError, match="no value for delay"):
        runner.read_measures(run_of(), "Total analysis time (seconds) = 0.1\n")


def test_an_ngspice_error_fails():
    text = "delay = 1e-11\nError on line 12 : unknown subckt: xdut a y vdd vss ibd_nothing\n"
    with pytest.raises(CharacteriseError, match="ngspice reported"):
        runner.read_measures(run_of(), text)


def test_a_missing_netlist_fails(tmp_path):
    run = Run("tt/ibd_inv_4/missing", ".tran 1p 1n", (tmp_path / "ibd_inv_4.spice",), ("x",), TT)
    with pytest.raises(CharacteriseError, match="run tt/ibd_inv_4/missing: netlist .* is missing"):
        runner.execute(run, tmp_path / "run")


def test_ngspice_runs_and_a_failing_measure_is_an_error(tmp_path):
    # an RC step: 1k and 1p cross half the swing after RC ln 2
    netlist = CASES / "rc.spice"
    body = ("V1 a 0 PWL(0 0 1n 0 1.001n 1)\nXRC a b rc\n.tran 1p 5n\n"
            ".meas tran delay TRIG v(a) VAL=0.5 RISE=1 TARG v(b) VAL=0.5 RISE=1\n")
    values = runner.execute(Run("tt/rc/good", body, (netlist,), ("delay",), TT), tmp_path / "good")
    assert values["delay"] == pytest.approx(0.693e-9, rel=0.01)
    assert (tmp_path / "good" / "run.log").is_file()

    late = body + ".meas tran never TRIG v(a) VAL=0.5 RISE=2 TARG v(b) VAL=0.5 RISE=2\n"
    with pytest.raises(CharacteriseError, match="run tt/rc/bad: measure never"):
        runner.execute(Run("tt/rc/bad", late, (netlist,), ("delay", "never"), TT), tmp_path / "bad")


# GRIDS
def table_text(slews="[0.02, 0.06, 0.16, 0.4, 1.0]", limit="1.0", loads="[0.002, 0.012, 0.045, 0.15, 0.5]",
               cap="0.5"):
    return (f"slew_ns = {slews}\nmax_transition_ns = {limit}\n[[cell]]\nname = \"ibd_inv_4\"\n"
            f"outputs = {{Y = \"!A\"}}\nload_pf = {loads}\nmax_capacitance_pf = {cap}\n")


def test_the_library_table_loads():
    spec = cells.load_table()
    assert spec.slews[-1] == spec.max_transition
    assert all(entry.loads[-1] for entry in spec.cells.values() if entry.kind == "combinational")


@pytest.mark.parametrize("text, message", [
    (table_text(slews="[0.02, 0.06, 0.16, 0.4, 1.005]"), "past the limit"),
    (table_text(loads="[0.002, 0.012, 0.045, 0.15, 0.505]"), "past the limit"),
    (table_text(slews="[0.02, 0.06, 0.16, 0.4, 0.995]"), "short of the limit"),
    (table_text(slews="[0.02, 0.16, 0.06, 0.4, 1.0]"), "positive and rising"),
    (table_text(loads="[0, 0.012, 0.045, 0.15, 0.5]"), "positive and rising"),
    (table_text(slews="[1.0]"), "at least two"),
    (table_text().replace("!A", "!(A"), "unbalanced"),
    (table_text() + "colour = 1\n", "unknown key"),
    (table_text().replace("max_capacitance_pf = 0.5\n", ""), "missing max_capacitance_pf"),
    ("slew_ns = [0.02, 1.0]\n", "missing"),
    ("slew_ns = [0.02, 1.0\n", "cannot read"),
])
def test_a_bad_table_fails(tmp_path, text, message):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=message):
        cells.load_table(path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read"):
        cells.load_table(tmp_path / "none.toml")


def test_a_table_entry_one_step_past_its_range_fails():
    table = cells.Table((0.02, 0.06), (0.001, 0.01, 0.1), [[1, 2, 3], [4, 5, 6]])
    assert table.at(1, 2) == 6
    for slew_index, load_index in ((2, 0), (0, 3), (-1, 0)):
        with pytest.raises(CharacteriseError, match="no entry"):
            table.at(slew_index, load_index)


# FUNCTIONS AND ARCS
@pytest.mark.parametrize("text, values, result", [
    ("!A", {"A": 1}, False), ("A&B", {"A": 1, "B": 0}, False), ("A | B & C", {"A": 0, "B": 1, "C": 1}, True),
    ("!(A & B)", {"A": 1, "B": 1}, False), ("A B", {"A": 1, "B": 1}, True), ("A'", {"A": 0}, True),
    ("A ^ B", {"A": 1, "B": 1}, False),
])
def test_functions(text, values, result):
    assert logic.Function(text)(values) is result


@pytest.mark.parametrize("text", ["A &", "(A | B", "A ) B", "A # B", ""])
def test_a_garbled_function_fails(text):
    with pytest.raises(CharacteriseError):
        logic.Function(text)


def test_arcs_of_a_nand_have_their_side_states():
    found = logic.arcs(["A", "B"], {"Y": "!(A&B)"})
    assert [(arc.pin, arc.sense, arc.side_states) for arc in found] == [
        ("A", "negative_unate", ((("B", 1),),)), ("B", "negative_unate", ((("A", 1),),))]


def test_an_or_and_has_two_side_states_for_the_or_input():
    arc = next(arc for arc in logic.arcs(["A", "B", "C"], {"Y": "(A|B)&C"}) if arc.pin == "A")
    assert arc.sense == "positive_unate"
    assert arc.side_states == ((("B", 0), ("C", 1)),)
    arc = next(arc for arc in logic.arcs(["A", "B", "C"], {"Y": "A&B|C"}) if arc.pin == "A")
    assert arc.side_states == ((("B", 1), ("C", 0)),)
    arc = next(arc for arc in logic.arcs(["A", "B", "C"], {"Y": "A&(B|C)"}) if arc.pin == "A")
    assert arc.side_states == ((("B", 0), ("C", 1)), (("B", 1), ("C", 0)), (("B", 1), ("C", 1)))


def test_a_non_unate_arc_is_refused():
    with pytest.raises(CharacteriseError, match="not unate"):
        logic.arcs(["A", "B"], {"Y": "A^B"})


def test_a_function_of_an_unknown_pin_is_refused():
    with pytest.raises(CharacteriseError, match="not an input"):
        logic.arcs(["A"], {"Y": "A&C"})


@pytest.mark.parametrize("delays, expected", [
    ({"s1": 1.0, "s2": 2.0}, "s2"), ({"s2": 2.0, "s1": 1.0}, "s2"), ({"s1": 3.0, "s2": 3.0}, "s1"),
])
def test_slowest_side_state(delays, expected):
    assert logic.slowest(delays) == expected


def test_slowest_of_nothing_fails():
    with pytest.raises(CharacteriseError):
        logic.slowest({})


# COLLECTED TABLES
ANDOR = cells.CellSpec("ibd_andor_1", "combinational", {"Y": "A&(B|C)"}, (0.01, 0.1, 0.3))
SLEWS = (0.05, 0.5, 1.0)
NETLIST = CASES / "ibd_andor_1.spice"
LEAK_PW = 100.0


def fake_results(delay_of):
    """Results of every run of the stand-in cell, with delays in s from delay_of(state, edge tag)."""
    results = {}
    for run in cells.plan(ANDOR, TT, NETLIST, SLEWS):
        if "/leakage/" in run.name:
            results[run.name] = {name: 0.0 for name in run.measures}
            results[run.name]["idd"] = -LEAK_PW * 1e-12 / TT.vdd
            continue
        state = run.name.split("/")[3]
        values = {}
        for tag, end in (("a", 1.2), ("b", 0.0)):
            values.update({f"delay_{tag}": delay_of(state, tag), f"slew_{tag}": 2e-11, f"qdd_{tag}": -1e-14,
                           f"qin_{tag}": (-2e-15 if tag == "a" else 2.4e-15), f"end_{tag}": end})
        results[run.name] = values
    return results


@pytest.mark.parametrize("slow", ["B0_C1", "B1_C0", "B1_C1"])
def test_the_slowest_side_state_fills_the_table(slow):
    delays = {"B0_C1": 3e-11, "B1_C0": 2e-11, "B1_C1": 1e-11}
    delays = {state: (5e-11 if state == slow else value) for state, value in delays.items()}
    results = fake_results(lambda state, tag: delays.get(state, 1e-11) * (1 if tag == "a" else 1.5))
    data = cells.collect(ANDOR, TT, NETLIST, SLEWS, results, 1.0)
    arc = next(arc for arc in data.arcs if arc.pin == "A")
    assert arc.tables["cell_rise"].values == [[0.05] * 3] * 3
    assert arc.tables["cell_fall"].values == [[0.075] * 3] * 3
    expected = next(state for state in logic.arcs(["A", "B", "C"], ANDOR.outputs)[0].side_states
                    if cells._state_tag(state) == slow)
    assert set(arc.states.values()) == {expected}


def test_energy_and_capacitance_follow_the_hand_calculation():
    results = fake_results(lambda state, tag: 1e-11)
    data = cells.collect(ANDOR, TT, NETLIST, SLEWS, results, 1.0)
    arc = next(arc for arc in data.arcs if arc.pin == "A")
    # A rises first and Y with it; 10 fC from 1.2 V is 12 fJ, less leakage over the window, less C V2 on the rise
    window = cells.window_ns(SLEWS[0], 0.1) * 1e-9
    leak = LEAK_PW * 1e-12 * window
    assert arc.tables["rise_power"].at(0, 1) == pytest.approx((12e-15 - leak - 0.1e-12 * 1.44) * 1e12)
    assert arc.tables["fall_power"].at(0, 1) == pytest.approx((12e-15 - leak) * 1e12)
    assert arc.sense == "positive_unate"
    # 2 fC into A on its rise is 1.667 fF, 2.4 fC out of it on its fall 2 fF
    assert data.capacitance["A"] == pytest.approx((2e-3 / 1.2, 2.4e-3 / 1.2))
    assert data.leakage[(("A", 0), ("B", 0), ("C", 0))] == pytest.approx(LEAK_PW)


@pytest.mark.parametrize("tag, end, settles", [
    ("a", 1.2 * (1 - cells.SETTLED) + 0.001, True), ("a", 1.2 * (1 - cells.SETTLED) - 0.001, False),
    ("b", 1.2 * cells.SETTLED - 0.001, True), ("b", 1.2 * cells.SETTLED + 0.001, False),
])
def test_an_output_must_settle_within_its_window(tag, end, settles):
    results = fake_results(lambda state, tag: 1e-11)
    name = next(name for name in results if "/A_Y/" in name)
    results[name][f"end_{tag}"] = end
    if settles:
        cells.collect(ANDOR, TT, NETLIST, SLEWS, results, 1.0)
    else:
        with pytest.raises(CharacteriseError, match="not settled"):
            cells.collect(ANDOR, TT, NETLIST, SLEWS, results, 1.0)


def test_a_negative_delay_fails():
    results = fake_results(lambda state, tag: -1e-12)
    with pytest.raises(CharacteriseError, match="not a positive time"):
        cells.collect(ANDOR, TT, NETLIST, SLEWS, results, 1.0)


def test_a_grid_without_the_capacitance_point_fails():
    small = cells.CellSpec("ibd_andor_1", "combinational", {"Y": "A&(B|C)"}, (0.01, 0.1))
    with pytest.raises(CharacteriseError, match="no entry"):
        cells.collect(small, TT, NETLIST, SLEWS, {}, 1.0)


def test_a_run_without_a_result_fails():
    results = fake_results(lambda state, tag: 1e-11)
    del results[next(name for name in results if "/A_Y/" in name)]
    with pytest.raises(CharacteriseError, match="no result"):
        cells.collect(ANDOR, TT, NETLIST, SLEWS, results, 1.0)


def test_a_netlist_without_the_output_fails(tmp_path):
    netlist = tmp_path / "ibd_andor_1.spice"
    netlist.write_text(".subckt ibd_andor_1 A B C Z VDD VSS\n.ends\n")
    with pytest.raises(CharacteriseError, match="no port Y"):
        cells.plan(ANDOR, TT, netlist, SLEWS)


# KIT MODEL SECTIONS
def missing_sections(text):
    """The '.lib FILE SECTION' lines of a models() text whose section the file does not define."""
    missing = []
    for path, section in (line.split()[1:3] for line in text.splitlines() if line.startswith(".lib ")):
        defined = {line.split()[1].lower() for line in Path(path).read_text(errors="replace").splitlines()
                   if line.upper().startswith(".LIB ") and len(line.split()) > 1}
        if section.lower() not in defined:
            missing.append(f"{Path(path).name} {section}")
    return missing


@pytest.mark.parametrize("process", ["tt", "ss", "ff", "sf", "fs"])
def test_every_model_section_exists_at_each_process(process):
    text = runner.models(Corner(process, process, 1.2, 25))
    assert sum(line.startswith(".lib ") for line in text.splitlines()) == 6
    assert missing_sections(text) == []


def test_unknown_process_names_a_missing_section():
    assert "cornerMOSlv.lib mos_sx" in missing_sections(runner.models(Corner("sx", "sx", 1.2, 25)))
