import re
import subprocess
from pathlib import Path

import pytest

from ibdomino import verilog
from ibdomino.characterise import cells, constraints, flop, liberty
from ibdomino.characterise.constraints import GRID, MIDDLE
from ibdomino.characterise.runner import CharacteriseError, Corner
from ibdomino.liberty_reader import read
from tools import tool

ROOT = Path(__file__).resolve().parent.parent
TT = Corner("tt", "tt", 1.2, 25)
VDD = TT.vdd
NETLIST = ROOT / "tests" / "cases" / "flop" / "ibd_fcase_2.spice"
SLEWS = (0.02, 0.06, 0.16, 0.4, 1.0)
LOADS = (0.001, 0.002, 0.005)
BITS = (("D0", "Q0"), ("D1", "Q1"))
SPEC = cells.CellSpec("ibd_fcase_2", "flop", {"Q0": "IQ0", "Q1": "IQ1"}, LOADS, "CLK", 20.0, BITS)
LEAK_PW = 400.0


def spec_of(name="ibd_fcase_2", loads=LOADS):
    return cells.CellSpec(name, "flop", {"Q0": "IQ0", "Q1": "IQ1"}, loads, "CLK", 20.0, BITS)


def clock_values(run, delay_of):
    """Values of a clock-to-Q run in which each Q rises and falls as it should, with delays in s from
    delay_of(run name, edge, bit)."""
    values = {}
    for index in range(len(BITS)):
        values.update({f"held_{index}": 0.0, f"end_rise_{index}": VDD, f"end_fall_{index}": 0.0,
                       f"end_idle_{index}": 0.0,
                       f"delay_rise_{index}": delay_of(run.name, "rise", index),
                       f"delay_fall_{index}": delay_of(run.name, "fall", index),
                       f"slew_rise_{index}": 3e-11, f"slew_fall_{index}": 2e-11,
                       f"qdd_data_rise_{index}": -5e-15, f"qdd_data_fall_{index}": -7e-15,
                       f"qin_data_rise_{index}": -2.4e-15, f"qin_data_fall_{index}": 1.8e-15})
    values.update({"qdd_toggle_rise": -3e-14, "qdd_toggle_fall": -1.2e-14, "qdd_idle_rise": -2e-15,
                   "qdd_idle_fall": -1e-14, "qin_idle_rise": -1.2e-14, "qin_idle_fall": 9.6e-15})
    return values


def fake_results(spec=SPEC, delay_of=lambda name, edge, index: 1.5e-10, constraint_of=lambda name, number: 0.1):
    """Results of every run of a flop that stores, settles and passes each search at constraint_of(run name,
    search number) ns."""
    results = {}
    order = flop._check_ports(spec, NETLIST)
    for state in flop.leakage_states(spec):
        run = flop.leakage_run(spec, order, state, TT, NETLIST)
        values = {name: 0.0 for name in run.measures}
        values["idd"] = -LEAK_PW * 1e-12 / VDD
        values.update({f"level_{index}": stored * VDD for index, (_, stored) in enumerate(state[1])})
        results[run.name] = values

    def searched(runs):
        for run in runs:
            count = len(run.measures) // 2
            results[run.name] = {name: value for number in range(count) for name, value in (
                (f"constraint_{number}", constraint_of(run.name, number) * 1e-9), (f"step_{number}", 1e-12))}

    first = flop.plan(spec, TT, NETLIST, SLEWS)
    for run in first:
        if "/CLK_Q/" in run.name:
            results[run.name] = clock_values(run, delay_of)
    searched(run for run in first if "constraint_0" in run.measures)
    searched(flop.neighbours(spec, TT, NETLIST, SLEWS, results))
    return results


def collect(results=None, spec=SPEC):
    return flop.collect(spec, TT, NETLIST, SLEWS, fake_results(spec) if results is None else results, 60.0)


# TABLE ENTRIES
FLOP_ENTRY = ('[[cell]]\nname = "ibd_dff2_1"\nkind = "flop"\nclock = "CLK"\n'
              'bits = [{d = "D0", q = "Q0"}, {d = "D1", q = "Q1"}]\n'
              'load_pf = [0.001, 0.002, 0.005, 0.02, 0.1]\nmax_capacitance_pf = 0.1\nsettle_ns_per_pf = 20.0\n')
HEAD = "slew_ns = [0.02, 0.06, 0.16, 0.4, 1.0]\nmax_transition_ns = 1.0\n"


def test_a_flop_entry_loads(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(HEAD + FLOP_ENTRY)
    spec = cells.load_table(path).cells["ibd_dff2_1"]
    assert (spec.kind, spec.clock, spec.bits) == ("flop", "CLK", BITS)
    assert spec.outputs == {"Q0": "IQ0", "Q1": "IQ1"}


def test_the_library_table_holds_the_dff2():
    spec = cells.load_table().cells["ibd_dff2_1"]
    assert (spec.kind, spec.clock, spec.bits) == ("flop", "CLK", BITS)


@pytest.mark.parametrize("old, new, message", [
    ('clock = "CLK"\n', "", "needs the name of its clock pin"),
    ('bits = [{d = "D0", q = "Q0"}, {d = "D1", q = "Q1"}]\n', "", "needs bits"),
    ('bits = [{d = "D0", q = "Q0"}, {d = "D1", q = "Q1"}]\n', "bits = []\n", "needs bits"),
    ('{d = "D1", q = "Q1"}', '{d = "D1"}', "exactly d and q"),
    ('{d = "D1", q = "Q1"}', '{d = "D1", q = "Q1", qn = "QN1"}', "exactly d and q"),
    ('{d = "D1", q = "Q1"}', '{d = "D1", q = 1}', "exactly d and q"),
    ('{d = "D1", q = "Q1"}', '{d = "D0", q = "Q1"}', "pin D0 is named twice"),
    ('{d = "D1", q = "Q1"}', '{d = "CLK", q = "Q1"}', "pin CLK is named twice"),
    ('kind = "flop"\n', 'kind = "flop"\noutputs = {Q0 = "D0"}\n', "outputs follow from its bits"),
    ('kind = "flop"\n', 'kind = "domino"\n', "only a flop has bits"),
    ("max_capacitance_pf = 0.1\n", "", "missing max_capacitance_pf"),
    ('bits = [', 'bits = [[', "cannot read"),
], ids=["no_clock", "no_bits", "empty_bits", "bit_without_q", "bit_with_more", "number_pin", "pin_twice",
        "clock_as_data", "outputs_given", "bits_on_domino", "no_max_capacitance", "garbled_toml"])
def test_a_missing_or_garbled_flop_entry_fails(tmp_path, old, new, message):
    assert FLOP_ENTRY.count(old) == 1
    path = tmp_path / "cells.toml"
    path.write_text(HEAD + FLOP_ENTRY.replace(old, new))
    with pytest.raises(CharacteriseError, match=message):
        cells.load_table(path)


# RUNS
def test_the_first_pass_holds_leakage_clock_to_q_and_each_middle_point():
    names = [run.name for run in flop.plan(SPEC, TT, NETLIST, SLEWS)]
    assert len(set(names)) == len(names)
    assert sum("/leakage/" in name for name in names) == 4
    assert sum("/CLK_Q/" in name for name in names) == len(SLEWS) * len(LOADS)
    searches = [name for name in names if "/leakage/" not in name and "/CLK_Q/" not in name]
    assert len(searches) == len(flop.KINDS) + 2 * len(flop.PULSES)
    assert all(name.endswith(f"d{MIDDLE}_c{MIDDLE}") or name.endswith(f"/c{MIDDLE}") for name in searches)


def test_the_leakage_states_include_a_stored_level_that_the_data_does_not_give():
    states = flop.leakage_states(SPEC)
    assert {clock for clock, _ in states} == {0, 1}
    assert any(data != stored for _, bits in states for data, stored in bits)
    assert all(len(bits) == 2 and bits[0][1] != bits[1][1] for _, bits in states)


def test_every_bit_is_measured_in_one_transient():
    order = flop._check_ports(SPEC, NETLIST)
    run = flop.clock_run(SPEC, order, 1, 2, TT, NETLIST, SLEWS)
    for data, output in BITS:
        assert re.search(rf"^V{data} {data.lower()} 0 PWL", run.body, re.M)
        assert re.search(rf"^C{output} {output.lower()} 0 0.005p$", run.body, re.M)
    assert {"delay_rise_0", "delay_rise_1", "delay_fall_0", "delay_fall_1"} <= set(run.measures)

    kind = flop.KINDS[0]
    run = flop.data_run(SPEC, order, kind, flop.constraint_slews(SLEWS), 1, 1, [(-0.5, 0.5), (-0.2, 0.4)], TT,
                        NETLIST)
    for index, (low, high) in enumerate([(-0.5, 0.5), (-0.2, 0.4)]):
        assert f"let low_{index} = {low:g}e-9" in run.body and f"let high_{index} = {high:g}e-9" in run.body
        assert re.search(rf"^VD{index} d{index} 0 PWL\(.*offset_{index}.*\)$", run.body, re.M)
        assert f"alterparam offset_{index} = $&trial_{index}" in run.body
    assert run.measures == ("constraint_0", "step_0", "constraint_1", "step_1")

    run = flop.pulse_run(SPEC, order, "low", 0, flop.constraint_slews(SLEWS), 1, (0.0, 1.0), TT, NETLIST)
    assert "let pass_0 = decision_0 and decision_1" in run.body


def test_each_bit_is_bracketed_from_its_own_middle_result():
    first = flop.plan(SPEC, TT, NETLIST, SLEWS)
    results = {run.name: {"constraint_0": 0.1e-9, "constraint_1": 0.3e-9, "step_0": 1e-12, "step_1": 1e-12}
               for run in first if "constraint_0" in run.measures}
    second = flop.neighbours(SPEC, TT, NETLIST, SLEWS, results)
    assert len(second) == len(flop.KINDS) * 8 + 2 * len(flop.PULSES) * 2
    corner = next(run for run in second if run.name.endswith("setup_rise/CLK/d2_c2"))
    grid = flop.constraint_slews(SLEWS)
    shift = cells.ramp_ns(grid[2]) - cells.ramp_ns(grid[MIDDLE]) + constraints.BRACKET_MARGIN_NS
    for index, centre in enumerate((0.1, 0.3)):
        assert f"let low_{index} = {centre - shift:.6g}e-9" in corner.body
        assert f"let high_{index} = {centre + shift:.6g}e-9" in corner.body
    pulse = next(run for run in second if run.name.endswith("pulse_low/CLK/store01/c0"))
    assert "let low_0 = 0e-9" in pulse.body


def test_a_data_edge_is_placed_by_its_offset():
    """A setup moves the data before the edge by the offset; a hold first prepares the level that Q must take
    and moves away from it after the edge by the offset."""
    order = flop._check_ports(SPEC, NETLIST)
    grid = flop.constraint_slews(SLEWS)
    kinds = {kind.name: kind for kind in flop.KINDS}
    setup = flop.data_run(SPEC, order, kinds["setup_fall"], grid, 1, 1, [(-0.5, 0.5)] * 2, TT, NETLIST)
    assert re.search(r"^VD0 d0 0 PWL\(0 \{vdd\} \{[\d.e-]+ - offset_0 - [\d.e-]+\} \{vdd\} "
                     r"\{[\d.e-]+ - offset_0 \+ [\d.e-]+\} 0\)$", setup.body, re.M)
    hold = flop.data_run(SPEC, order, kinds["hold_fall"], grid, 1, 1, [(-0.5, 0.5)] * 2, TT, NETLIST)
    assert re.search(r"^VD0 d0 0 PWL\(0 0 [\d.]+n 0 [\d.]+n \{vdd\} \{[\d.e-]+ \+ offset_0 - [\d.e-]+\} \{vdd\} "
                     r"\{[\d.e-]+ \+ offset_0 \+ [\d.e-]+\} 0\)$", hold.body, re.M)


def test_a_netlist_without_a_bit_pin_or_with_an_extra_port_fails(tmp_path):
    netlist = tmp_path / "ibd_fcase_2.spice"
    netlist.write_text(".subckt ibd_fcase_2 D0 CLK Q0 Q1 VDD VSS\n.ends\n")
    with pytest.raises(CharacteriseError, match="no port D1"):
        flop.plan(SPEC, TT, netlist, SLEWS)
    netlist.write_text(".subckt ibd_fcase_2 D0 D1 CLK Q0 Q1 RST VDD VSS\n.ends\n")
    with pytest.raises(CharacteriseError, match="port RST, which no bit names"):
        flop.plan(SPEC, TT, netlist, SLEWS)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="cell ibd_fcase_2: netlist .* is missing"):
        flop.plan(SPEC, TT, tmp_path / "ibd_fcase_2.spice", SLEWS)


# COLLECTED TABLES
@pytest.mark.parametrize("slow", [0, 1])
def test_each_bit_keeps_its_own_delays_and_constraints(slow):
    """Unequal values in either order: neither bit takes the other's, nor the worse of the two."""
    def delay_of(name, edge, index):
        return (2e-10 if index == slow else 1e-10) + (1e-11 if edge == "fall" else 0.0)

    def constraint_of(name, number):
        return (0.3 if number == slow else 0.1) if "/pulse_" not in name else 0.2

    data = collect(fake_results(delay_of=delay_of, constraint_of=constraint_of))
    for index, (pin, output) in enumerate(BITS):
        arc = next(arc for arc in data.arcs if arc.output == output)
        assert (arc.pin, arc.kind, arc.sense) == ("CLK", "rising_edge", "non_unate")
        expected = 0.2 if index == slow else 0.1
        assert arc.tables["cell_rise"].values == [[pytest.approx(expected)] * len(LOADS)] * len(SLEWS)
        assert arc.tables["cell_fall"].at(4, 2) == pytest.approx(expected + 0.01)
        tables = [table for table in data.constraints if table.pin == pin]
        assert len(tables) == len(flop.KINDS)
        assert all(table.values == [[pytest.approx(0.3 if index == slow else 0.1)] * 3] * 3 for table in tables)


def test_each_table_entry_comes_from_its_own_run():
    def constraint_of(name, number):
        match = re.search(r"d(\d)_c(\d)$", name)
        return number + (int(match[1]) * 0.01 + int(match[2]) * 0.001 if match else 0.2)

    data = collect(fake_results(constraint_of=constraint_of))
    assert [(table.pin, table.timing_type, table.table) for table in data.constraints] == [
        (pin, kind.timing_type, kind.table) for pin, _ in BITS for kind in flop.KINDS]
    assert data.constraints[0].slews == (0.02, 0.16, 1.0)
    assert data.constraints[0].values[2][1] == pytest.approx(0.021)
    assert data.constraints[-1].values[0][2] == pytest.approx(1.002)


@pytest.mark.parametrize("widths, expected", [((0.3, 0.25, 0.2), 0.3), ((0.2, 0.25, 0.3), 0.3), ((0.2, 0.35, 0.3), 0.35)])
@pytest.mark.parametrize("wider", ["store10", "store01"])
def test_the_greatest_pulse_width_over_clock_slews_and_stored_levels_is_kept(widths, expected, wider):
    def constraint_of(name, number):
        if "/pulse_" not in name:
            return 0.05
        width = widths[int(name[-1])] if f"/{wider}/" in name else 0.1
        return width + (0.0 if "pulse_high" in name else 1.0)

    data = collect(fake_results(constraint_of=constraint_of))
    assert data.pulse_widths == {"high": pytest.approx(expected), "low": pytest.approx(expected + 1.0)}


def test_energy_capacitance_and_leakage_follow_the_hand_calculation():
    data = collect()
    window = cells.window_ns(SLEWS[1], LOADS[2], 20.0) * 1e-9
    data_window = cells.window_ns(SLEWS[1], 0.0) * 1e-9
    leak = LEAK_PW * 1e-12
    # 30 fC for both bits and 2 fC for the edge that moves no Q, each from 1.2 V: 16.8 fJ a bit, less C V^2
    arc = data.arcs[0]
    assert arc.tables["rise_power"].at(1, 2) == pytest.approx((28e-15 * VDD / 2 - LOADS[2] * 1e-12 * VDD ** 2) * 1e12)
    assert arc.tables["fall_power"].at(1, 2) == pytest.approx(10e-15 * VDD / 2 * 1e12)
    clock = data.pin_energy["CLK"]
    assert clock["rise_power"].values[1] == pytest.approx((2e-15 * VDD - leak * window) * 1e12)
    assert clock["fall_power"].values[1] == pytest.approx((10e-15 * VDD - leak * window) * 1e12)
    assert data.pin_energy["D1"]["fall_power"].values[1] == pytest.approx((7e-15 * VDD - leak * data_window) * 1e12)
    # 12 fC into CLK on its rise and 9.6 fC out of it on its fall
    assert data.capacitance["CLK"] == pytest.approx((12e-3 / VDD, 9.6e-3 / VDD))
    assert data.capacitance["D0"] == pytest.approx((2.4e-3 / VDD, 1.8e-3 / VDD))
    assert data.leakage[(("CLK", 1), ("D0", 1), ("D1", 0), ("Q0", 0), ("Q1", 1))] == pytest.approx(LEAK_PW)
    assert data.registers == [("IQ0", "IQN0", "CLK", "D0"), ("IQ1", "IQN1", "CLK", "D1")]


def test_input_gate_current_counts_as_leakage():
    results = fake_results()
    name = next(name for name in results if name.endswith("/leakage/CLK1_D00_D11_Q00_Q11"))
    results[name]["iclk"] = -24e-12 / VDD
    assert collect(results).leakage[(("CLK", 1), ("D0", 0), ("D1", 1), ("Q0", 0), ("Q1", 1))] == pytest.approx(
        LEAK_PW + 24)


LIMIT = cells.SETTLED * VDD


@pytest.mark.parametrize("measure, value, message", [
    ("held_1", LIMIT - 0.001, None), ("held_1", LIMIT + 0.001, "at held_1"),
    ("end_rise_0", VDD - LIMIT + 0.001, None), ("end_rise_0", VDD - LIMIT - 0.001, "at end_rise_0"),
    ("end_fall_1", LIMIT + 0.001, "at end_fall_1"), ("end_idle_0", LIMIT + 0.001, "at end_idle_0"),
    ("delay_fall_1", -1e-12, "not a positive time"), ("slew_rise_0", 0.0, "not a positive time"),
])
def test_a_clock_run_must_store_and_settle(measure, value, message):
    results = fake_results()
    name = next(name for name in results if "/CLK_Q/" in name)
    results[name][measure] = value
    if message is None:
        collect(results)
    else:
        with pytest.raises(CharacteriseError, match=f"run {re.escape(name)}: .*{message}"):
            collect(results)


@pytest.mark.parametrize("state, measure, level, message", [
    ("CLK0_D00_D11_Q00_Q11", "level_0", LIMIT - 0.001, None),
    ("CLK0_D00_D11_Q00_Q11", "level_0", LIMIT + 0.001, "Q0 stands at .* not at the 0 V"),
    ("CLK1_D01_D10_Q00_Q11", "level_1", VDD - LIMIT + 0.001, None),
    ("CLK1_D01_D10_Q00_Q11", "level_1", VDD - LIMIT - 0.001, "Q1 stands at .* not at the 1.2 V"),
])
def test_leakage_is_taken_in_the_stored_state(state, measure, level, message):
    results = fake_results()
    name = next(name for name in results if name.endswith(f"/leakage/{state}"))
    results[name][measure] = level
    if message is None:
        collect(results)
    else:
        with pytest.raises(CharacteriseError, match=f"run {re.escape(name)}: output {message}"):
            collect(results)


@pytest.mark.parametrize("part", ["/CLK_Q/s4_l0", "/leakage/CLK1_D00", "setup_fall/CLK/d0_c2", "/pulse_high/CLK/store01/c2"])
def test_a_missing_result_fails(part):
    results = fake_results()
    del results[next(name for name in results if part in name)]
    with pytest.raises(CharacteriseError, match="no result"):
        collect(results)


def test_a_missing_value_of_one_bit_fails():
    results = fake_results()
    del results[next(name for name in results if name.endswith("hold_rise/CLK/d2_c0"))]["constraint_1"]
    with pytest.raises(CharacteriseError, match="hold_rise/CLK/d2_c0: no constraint_1"):
        collect(results)


def test_a_grid_without_the_capacitance_point_fails():
    with pytest.raises(CharacteriseError, match="no entry"):
        flop.collect(spec_of(loads=LOADS[:2]), TT, NETLIST, SLEWS, {}, 60.0)


# LIBERTY AND VERILOG
def written_library(tmp_path, data):
    spec = cells.LibrarySpec(SLEWS, 1.0, {data.name: spec_of(data.name)})
    path = tmp_path / "ibdomino_tt_1p20V_25C.lib"
    path.write_text(liberty.library(path.stem, TT, spec, [data]))
    return path


def flop_data(name="ibd_dff2_1"):
    """A collected ibd_dff2_1 whose constraints and delays differ by bit, kind and grid point."""
    kinds = {"setup_rise": 0.1, "setup_fall": 0.2, "hold_rise": -0.05, "hold_fall": -0.17}

    def constraint_of(run, number):
        match = re.search(r"/(\w+)/CLK/d(\d)_c(\d)$", run)
        if not match:
            return 0.3 if "pulse_high" in run else 0.35
        return kinds[match[1]] + 0.02 * number + 0.1 * (int(match[2]) - 1) + 0.01 * (int(match[3]) - 1)

    def delay_of(run, edge, index):
        slew, load = map(int, re.search(r"s(\d)_l(\d)$", run).groups())
        return (0.15 + 0.1 * index + (0.03 if edge == "fall" else 0.0) + 0.01 * slew + 0.001 * load) * 1e-9

    data = collect(fake_results(delay_of=delay_of, constraint_of=constraint_of))
    data.name = name
    return data


def test_flop_liberty_is_written_and_read_back(tmp_path):
    cell = read(written_library(tmp_path, flop_data())).cells["ibd_dff2_1"]
    registers = {tuple(group.args): group.attributes for group in cell.group.children("ff")}
    assert registers == {("IQ0", "IQN0"): {"clocked_on": "CLK", "next_state": "D0"},
                         ("IQ1", "IQN1"): {"clocked_on": "CLK", "next_state": "D1"}}
    assert cell.pins["Q1"].attributes["function"] == "IQ1"
    (arc,) = cell.pins["Q1"].timing
    assert (arc.related_pins, arc.timing_type, arc.attributes["timing_sense"]) == (["CLK"], "rising_edge", "non_unate")
    assert arc.tables["cell_fall"].values[1][2] == pytest.approx(0.15 + 0.1 + 0.03 + 0.01 + 0.002)

    clock = cell.pins["CLK"]
    assert clock.attributes["clock"] == "true"
    assert (clock.attributes["min_pulse_width_high"], clock.attributes["min_pulse_width_low"]) == ("0.3", "0.35")
    (power,) = clock.internal_power
    assert "related_pin" not in power.attributes
    assert power.tables["rise_power"].index_1 == list(SLEWS) and len(power.tables["fall_power"].values[0]) == 5

    timing = {arc.timing_type: arc for arc in cell.pins["D1"].timing}
    assert sorted(timing) == ["hold_rising", "setup_rising"]
    for arc in timing.values():
        assert arc.related_pins == ["CLK"] and sorted(arc.tables) == ["fall_constraint", "rise_constraint"]
    assert timing["setup_rising"].tables["fall_constraint"].values[2][0] == pytest.approx(0.2 + 0.02 + 0.1 - 0.01)
    assert "clock" not in cell.pins["D0"].attributes


def test_opensta_and_yosys_read_the_flop_liberty_without_a_warning(tmp_path):
    path = written_library(tmp_path, flop_data())
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell {path.stem}/ibd_dff2_1\nexit\n")
    sta = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                         text=True, timeout=120)
    text = sta.stdout + sta.stderr
    assert sta.returncode == 0 and "Reg Clk to Q" in text, text
    assert not re.search(r"warning|error", text, re.I), text

    yosys = subprocess.run([tool("yosys"), "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True,
                           timeout=120)
    text = yosys.stdout + yosys.stderr
    assert yosys.returncode == 0, text
    assert not re.search(r"warning|error", text, re.I), text


def test_flop_verilog_has_edge_paths_setuphold_and_width(tmp_path):
    path = written_library(tmp_path, flop_data())
    (written,) = verilog.write(path, tmp_path / "verilog", ["ibd_dff2_1"])
    text = written.read_text()
    assert "    (posedge CLK => (Q0 : D0)) = (0.162, 0.192);\n" in text
    assert "    (posedge CLK => (Q1 : D1)) = (0.262, 0.292);\n" in text
    for pin, number in (("D0", 0), ("D1", 1)):
        extra = 0.02 * number
        assert f"    $setuphold(posedge CLK, posedge {pin}, {0.1 + extra:.3f}, {-0.05 + extra:.3f});\n" in text
        assert f"    $setuphold(posedge CLK, negedge {pin}, {0.2 + extra:.3f}, {-0.17 + extra:.3f});\n" in text
    assert "    $width(posedge CLK, 0.300);\n    $width(negedge CLK, 0.350);\n" in text


def test_flop_verilog_stores_on_the_rising_clock(tmp_path):
    """The written model in iverilog: Q0 and Q1 take D0 and D1 on the rising CLK and hold them otherwise."""
    path = written_library(tmp_path, flop_data())
    (written,) = verilog.write(path, tmp_path / "verilog", ["ibd_dff2_1"])
    bench = tmp_path / "bench.v"
    bench.write_text("""`timescale 1ns/1ps
module bench;
  reg d0 = 0, d1 = 1, clk = 0;
  wire q0, q1;
  ibd_dff2_1 dut (.Q0(q0), .Q1(q1), .D0(d0), .D1(d1), .CLK(clk));
  initial begin
    #5 clk = 1; #5 $display("first %b%b", q0, q1);
    d0 = 1; d1 = 0; #5 $display("high %b%b", q0, q1);
    clk = 0; #5 $display("low %b%b", q0, q1);
    clk = 1; #5 $display("second %b%b", q0, q1);
    $finish;
  end
endmodule
""")
    compiled = tmp_path / "bench.vvp"
    build = subprocess.run([tool("iverilog"), "-o", str(compiled), str(bench), str(written)], capture_output=True,
                           text=True, timeout=60)
    assert build.returncode == 0, build.stderr
    run = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True, timeout=60)
    assert re.findall(r"^(\w+) ([01x]{2})$", run.stdout, re.M) == [
        ("first", "01"), ("high", "01"), ("low", "01"), ("second", "10")], run.stdout + run.stderr


def test_a_setup_and_hold_of_a_bit_without_a_window_fails(tmp_path):
    data = flop_data()
    hold = next(table for table in data.constraints if table.pin == "D1" and table.timing_type == "hold_rising"
                and table.table == "rise_constraint")
    hold.values = [[-0.2] * 3] * 3
    with pytest.raises(verilog.VerilogError, match="posedge D1 to posedge CLK leave no window"):
        verilog.write(written_library(tmp_path, data), tmp_path / "verilog", ["ibd_dff2_1"])


@pytest.mark.parametrize("old, new, message", [
    ('next_state : "D1";', 'next_state : "D1 & D0";', "is not one pin"),
    ('clocked_on : "CLK";\n      next_state : "D1";', 'clocked_on : "!CLK";\n      next_state : "D1";',
     "is clocked on '!CLK'"),
    ('function : "IQ1";', 'function : "IQ9";', "names 0 ff groups"),
], ids=["next_state_expression", "other_clock_edge", "no_register"])
def test_a_register_that_no_edge_path_fits_is_refused(tmp_path, old, new, message):
    path = written_library(tmp_path, flop_data())
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    with pytest.raises(verilog.VerilogError, match=re.escape(message)):
        verilog.write(path, tmp_path / "verilog", ["ibd_dff2_1"])
